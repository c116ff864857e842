* Replica droop over the calibration window

.param vwell=-0.6 vtap={vref/8} t_release=40n t_window=1u
.param t_start={t_release+10n} t_end={t_release+t_window}
.option gmin=1e-18 abstol=1e-16

* supplies and well
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vwell well_force 0 pwl(0 {vwell} {t_end+60n} {vwell} {t_end+61n} {vwell+10m})
rwell well_force vpw 1k

* low tap of vref
vtap tap_source 0 {vtap}
rtap tap_source vstep 20k

* precharge, release and strobe
vpre pre_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rpre pre_source rpre_b 100
vstrobe strobe_source 0 pwl(0 0 {t_end} 0 {t_end+100p} {vdd})
rstrobe strobe_source strobe 100

* pace the time steps through the decision
* Its breakpoints hold the step near 50 ps for 5 ns after the strobe, so the latch resolves on a fine grid.
* A global step limit does the same but fails to converge over the window at ss.
vpace pace 0 pulse(0 1m {t_end} 10p 10p 15p 50p 100)
rpace pace 0 1k

* replica that droops
xreplica0 rpre_b strobe vstep leaky vdda vdd vss vpw gw_replica
cleaky leaky vss 5f ; load estimate, calibration logic input and wire

* replica held at vdda, for the line currents and capacitances
* The strobe stays low, so the comparator gates keep their window state during the capacitance step.
xreplica1 rpre_b vss vstep leaky_held vdda vdd vss vpw gw_replica
* The series resistors keep the integrated source currents free of the ringing that an ideal source
* holding a capacitor shows. They drop nanovolts at the currents measured here.
vhold_rbl vdda_rbl held_rbl 0
vhold_rref vdda_rref held_rref 0
rhold_rbl held_rbl xreplica1.rbl 10k
rhold_rref held_rref xreplica1.rref 10k
vstep_rbl vdda_rbl vdda pwl(0 0 {t_end+20n} 0 {t_end+21n} -10m)
vstep_rref vdda_rref vdda pwl(0 0 {t_end+20n} 0 {t_end+21n} -10m)

* dose edge devices of both replicas
.include dose_droop.spice

.control
set num_threads=1
save v(vdd) v(xreplica0.rbl) v(xreplica0.rref) v(strobe) v(leaky) v(xreplica0.xdcmp.out_rbl) v(xreplica0.xdcmp.out_rref) i(vhold_rbl) i(vhold_rref)
tran 1n 1.12u
let supply = v(vdd)[0]

* droop of each line and of the difference
meas tran rbl_start find v(xreplica0.rbl) at=50n
meas tran rbl_end find v(xreplica0.rbl) at=1.04u
meas tran rref_start find v(xreplica0.rref) at=50n
meas tran rref_end find v(xreplica0.rref) at=1.04u
meas tran rbl_before find v(xreplica0.rbl) at=39n
meas tran rref_before find v(xreplica0.rref) at=39n
meas tran rbl_released find v(xreplica0.rbl) at=42n
meas tran rref_released find v(xreplica0.rref) at=42n
let rbl_droop_mv = (rbl_start - rbl_end)*1e3
let rref_droop_mv = (rref_start - rref_end)*1e3
let droop_mv = rbl_droop_mv - rref_droop_mv
let step_mv = ((rbl_released - rref_released) - (rbl_before - rref_before))*1e3

* line currents integrated over the window
meas tran q_rbl integ i(vhold_rbl) from=50n to=1.04u
meas tran q_rref integ i(vhold_rref) from=50n to=1.04u

* line capacitances from a 10 mV step of the line, then of the well
* The leakage after each step is taken as the baseline, because at high leakage it moves with the step.
meas tran q_step_rbl integ i(vhold_rbl) from=1.059u to=1.066u
meas tran q_step_rref integ i(vhold_rref) from=1.059u to=1.066u
meas tran i_step_rbl avg i(vhold_rbl) from=1.066u to=1.069u
meas tran i_step_rref avg i(vhold_rref) from=1.066u to=1.069u
meas tran q_well_rbl integ i(vhold_rbl) from=1.099u to=1.106u
meas tran q_well_rref integ i(vhold_rref) from=1.099u to=1.106u
meas tran i_well_rbl avg i(vhold_rbl) from=1.106u to=1.109u
meas tran i_well_rref avg i(vhold_rref) from=1.106u to=1.109u
let c_rbl = abs(q_step_rbl - i_step_rbl*7n)/10m
let c_rref = abs(q_step_rref - i_step_rref*7n)/10m
let c_well_rbl_ff = abs(q_well_rbl - i_well_rbl*7n)/10m*1e15
let c_well_rref_ff = abs(q_well_rref - i_well_rref*7n)/10m*1e15
let c_rbl_ff = c_rbl*1e15
let c_rref_ff = c_rref*1e15
let rbl_int_mv = q_rbl/c_rbl*1e3
let rref_int_mv = q_rref/c_rref*1e3
let droop_int_mv = rbl_int_mv - rref_int_mv

* decision of the comparator
let split = abs(v(xreplica0.xdcmp.out_rbl) - v(xreplica0.xdcmp.out_rref))
meas tran t_decide trig v(strobe) val=0.9 rise=1 targ split val=0.9 rise=1
let decide_ns = (t_decide)*1e9
meas tran leaky_level find v(leaky) at=1.06u
let leaky = leaky_level/supply
if leaky > 0.8
  let leaky = 1
else
  if leaky < 0.2
    let leaky = 0
  else
    echo "droop: leaky is neither high nor low"
    quit 1
  end
end

echo "droop_mv = $&droop_mv"
echo "rbl_droop_mv = $&rbl_droop_mv"
echo "rref_droop_mv = $&rref_droop_mv"
echo "step_mv = $&step_mv"
echo "rbl_int_mv = $&rbl_int_mv"
echo "rref_int_mv = $&rref_int_mv"
echo "droop_int_mv = $&droop_int_mv"
echo "c_rbl_ff = $&c_rbl_ff"
echo "c_rref_ff = $&c_rref_ff"
echo "c_well_rbl_ff = $&c_well_rbl_ff"
echo "c_well_rref_ff = $&c_well_rref_ff"
echo "decide_ns = $&decide_ns"
echo "leaky = $&leaky"
rusage totalcputime
.endc

.end
