* Replica window on the pumped well
.include ../cells/gw_bias.spice

.param code=7 t_release=500n t_sample={t_release+10n} t_end={t_release+1u}
.option gmin=1e-18 abstol=1e-17 klu

* supplies and reference
vvss vss 0 0
vvdd vdd vss {vdd}
vvdda vdda vss {vdd}
vvref vref_source vss {vref}
rvref vref_source vref 100

* clock, and phase as the divider flop delivers it
vclk clk_source vss pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 100
vphase phase_source vss pulse(0 {vdd} 10.3n 100p 100p 19.9n 40n)
rphase phase_source phase 100
cwire_clk clk vss 5f ; wire load estimate
cwire_phase phase vss 5f ; wire load estimate

* code bits, clamp released
vcode0 code0_source vss {vdd*(floor(code/1)-2*floor(code/2))}
rcode0 code0_source code0 100
vcode1 code1_source vss {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_source code1 100
vcode2 code2_source vss {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 code2_source code2 100
vcode3 code3_source vss {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 code3_source code3 100
vclamp_rel clamp_rel_source vss {vdd}
rclamp_rel clamp_rel_source clamp_rel 100

* well bias, started at its target
xbias clk phase code0 code1 code2 code3 clamp_rel vref vpw0 vdd vss gw_bias
.ic v(vpw0)={-0.1-code*0.5/15}
.include pump_idle.spice
xpump_idle xbias.xpump.drive xbias.xpump.drive_b
+ xbias.xpump.xstate.a_1591_413# xbias.xpump.xstate.a_791_264# xbias.xpump.xstate.a_986_413# xbias.xpump.xstate.a_1150_159#
+ xbias.xpump.boost_a xbias.xpump.boost_b xbias.xpump.out_gate_a xbias.xpump.out_gate_b
+ xbias.xpump.fly_a xbias.xpump.fly_b
+ xbias.xpump.open_a xbias.xpump.open_b xbias.xpump.kick_out_a xbias.xpump.kick_out_b xbias.xpump.kick_ground_a xbias.xpump.kick_ground_b xbias.xpump.plate_a xbias.xpump.plate_b gw_pump_idle well={-0.1-code*0.5/15}

* well load of the array
* The junctions are capacitors and off cell devices of the array's areas, as in the settle bench, because the kit's well diodes add numerical current.
cwell_array vpw0 vdd 0.27p ; junction estimate, 272 cells of 2.5 by 1.6 um
xjunction_high vdda vss vdda vpw0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=39.0 pd=417 as=39.0 ps=417 ; high storage node and both bitline contacts of 256 cells, as an off cell device
xjunction_low vss vss vss vpw0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=54.7 pd=525 as=54.7 ps=525 ; low storage node and pull-down sources of 256 cells, as an off cell device

* held well at the code target, through a source impedance
vheld held_source 0 {-0.1-code*0.5/15}
rheld held_source vpw1 10k
cheld vpw1 vdd 0.27p ; as cwell_array

* enable, precharge, store and a half-period strobe, on clk edges
venable enable_source 0 {vdd}
renable enable_source enable 100
vpre pre_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rpre pre_source rpre_b 100
vsample sample_source 0 pwl(0 0 {t_sample} 0 {t_sample+100p} {vdd})
rsample sample_source sample 100
vstrobe strobe_source 0 pwl(0 0 {t_end} 0 {t_end+100p} {vdd} {t_end+10n} {vdd} {t_end+10.1n} 0)
rstrobe strobe_source strobe 100

* pace the time steps through the decisions
vpace pace 0 pulse(0 1m {t_end} 10p 10p 15p 50p 300)
rpace pace 0 1k

* replica on the pumped well and on the held well
xreplica0 rpre_b enable sample strobe leaky0 resolved0 vdda vdd vss vpw0 gw_replica
cleaky0 leaky0 vss 5f ; load estimate, calibration logic input and wire
cresolved0 resolved0 vss 5f ; as cleaky0
xreplica1 rpre_b enable sample strobe leaky1 resolved1 vdda vdd vss vpw1 gw_replica
cleaky1 leaky1 vss 5f ; load estimate, calibration logic input and wire
cresolved1 resolved1 vss 5f ; as cleaky1
.ic v(xreplica0.q0)=0 v(xreplica0.qb0)=1.5
.ic v(xreplica0.reference_q0)=0 v(xreplica0.reference_qb0)=1.5
.ic v(xreplica0.q1)=0 v(xreplica0.qb1)=1.5
.ic v(xreplica0.reference_q1)=0 v(xreplica0.reference_qb1)=1.5
.ic v(xreplica0.q2)=0 v(xreplica0.qb2)=1.5
.ic v(xreplica0.reference_q2)=0 v(xreplica0.reference_qb2)=1.5
.ic v(xreplica0.q3)=0 v(xreplica0.qb3)=1.5
.ic v(xreplica0.reference_q3)=0 v(xreplica0.reference_qb3)=1.5
.ic v(xreplica0.q4)=0 v(xreplica0.qb4)=1.5
.ic v(xreplica0.reference_q4)=0 v(xreplica0.reference_qb4)=1.5
.ic v(xreplica0.q5)=0 v(xreplica0.qb5)=1.5
.ic v(xreplica0.reference_q5)=0 v(xreplica0.reference_qb5)=1.5
.ic v(xreplica0.q6)=0 v(xreplica0.qb6)=1.5
.ic v(xreplica0.reference_q6)=0 v(xreplica0.reference_qb6)=1.5
.ic v(xreplica0.q7)=0 v(xreplica0.qb7)=1.5
.ic v(xreplica0.reference_q7)=0 v(xreplica0.reference_qb7)=1.5
.ic v(xreplica0.reference_q8)=0 v(xreplica0.reference_qb8)=1.5
.ic v(xreplica0.reference_q9)=0 v(xreplica0.reference_qb9)=1.5
.ic v(xreplica0.reference_q10)=0 v(xreplica0.reference_qb10)=1.5
.ic v(xreplica0.reference_q11)=0 v(xreplica0.reference_qb11)=1.5
.ic v(xreplica0.q8)=0 v(xreplica0.qb8)=1.5
.ic v(xreplica0.q9)=0 v(xreplica0.qb9)=1.5
.ic v(xreplica0.q10)=0 v(xreplica0.qb10)=1.5
.ic v(xreplica0.q11)=0 v(xreplica0.qb11)=1.5
.ic v(xreplica0.q12)=0 v(xreplica0.qb12)=1.5
.ic v(xreplica0.q13)=0 v(xreplica0.qb13)=1.5
.ic v(xreplica0.q14)=0 v(xreplica0.qb14)=1.5
.ic v(xreplica0.q15)=0 v(xreplica0.qb15)=1.5
.ic v(xreplica1.q0)=0 v(xreplica1.qb0)=1.5
.ic v(xreplica1.reference_q0)=0 v(xreplica1.reference_qb0)=1.5
.ic v(xreplica1.q1)=0 v(xreplica1.qb1)=1.5
.ic v(xreplica1.reference_q1)=0 v(xreplica1.reference_qb1)=1.5
.ic v(xreplica1.q2)=0 v(xreplica1.qb2)=1.5
.ic v(xreplica1.reference_q2)=0 v(xreplica1.reference_qb2)=1.5
.ic v(xreplica1.q3)=0 v(xreplica1.qb3)=1.5
.ic v(xreplica1.reference_q3)=0 v(xreplica1.reference_qb3)=1.5
.ic v(xreplica1.q4)=0 v(xreplica1.qb4)=1.5
.ic v(xreplica1.reference_q4)=0 v(xreplica1.reference_qb4)=1.5
.ic v(xreplica1.q5)=0 v(xreplica1.qb5)=1.5
.ic v(xreplica1.reference_q5)=0 v(xreplica1.reference_qb5)=1.5
.ic v(xreplica1.q6)=0 v(xreplica1.qb6)=1.5
.ic v(xreplica1.reference_q6)=0 v(xreplica1.reference_qb6)=1.5
.ic v(xreplica1.q7)=0 v(xreplica1.qb7)=1.5
.ic v(xreplica1.reference_q7)=0 v(xreplica1.reference_qb7)=1.5
.ic v(xreplica1.reference_q8)=0 v(xreplica1.reference_qb8)=1.5
.ic v(xreplica1.reference_q9)=0 v(xreplica1.reference_qb9)=1.5
.ic v(xreplica1.reference_q10)=0 v(xreplica1.reference_qb10)=1.5
.ic v(xreplica1.reference_q11)=0 v(xreplica1.reference_qb11)=1.5
.ic v(xreplica1.q8)=0 v(xreplica1.qb8)=1.5
.ic v(xreplica1.q9)=0 v(xreplica1.qb9)=1.5
.ic v(xreplica1.q10)=0 v(xreplica1.qb10)=1.5
.ic v(xreplica1.q11)=0 v(xreplica1.qb11)=1.5
.ic v(xreplica1.q12)=0 v(xreplica1.qb12)=1.5
.ic v(xreplica1.q13)=0 v(xreplica1.qb13)=1.5
.ic v(xreplica1.q14)=0 v(xreplica1.qb14)=1.5
.ic v(xreplica1.q15)=0 v(xreplica1.qb15)=1.5

* dose edge devices of both replicas
.include dose_pumped.spice

.control
set num_threads=1
save v(vpw0) v(sample) v(leaky0) v(leaky1) v(resolved0) v(resolved1)
save v(xreplica0.rbl) v(xreplica0.rref)
save v(xreplica1.rbl) v(xreplica1.rref)
tran 1n 1.53u
let supply = v(sample)[length(v(sample))-1]

* pumped well over the window
meas tran well_mean avg v(vpw0) from=510n to=1.5u
meas tran well_max max v(vpw0) from=510n to=1.5u
meas tran well_min min v(vpw0) from=510n to=1.5u
let well_mean_mv = well_mean*1e3
let well_ripple_mv = (well_max - well_min)*1e3

* stored difference on the pumped well
meas tran rbl_start0 find v(xreplica0.rbl) at=510n
meas tran rbl_end0 find v(xreplica0.rbl) at=1.5u
meas tran rref_start0 find v(xreplica0.rref) at=510n
meas tran rref_end0 find v(xreplica0.rref) at=1.5u
let rbl_droop_mv_pumped = (rbl_start0 - rbl_end0)*1e3
let rref_droop_mv_pumped = (rref_start0 - rref_end0)*1e3
let diff_mv_pumped = rbl_droop_mv_pumped - rref_droop_mv_pumped
meas tran leaky_level0 find v(leaky0) at=1.508u
let leaky_pumped = leaky_level0/supply
if leaky_pumped > 0.8
  let leaky_pumped = 1
else
  if leaky_pumped < 0.2
    let leaky_pumped = 0
  else
    echo "droop_pumped: leaky_pumped is neither high nor low"
    quit 1
  end
end

* stored difference on the held well
meas tran rbl_start1 find v(xreplica1.rbl) at=510n
meas tran rbl_end1 find v(xreplica1.rbl) at=1.5u
meas tran rref_start1 find v(xreplica1.rref) at=510n
meas tran rref_end1 find v(xreplica1.rref) at=1.5u
let rbl_droop_mv_held = (rbl_start1 - rbl_end1)*1e3
let rref_droop_mv_held = (rref_start1 - rref_end1)*1e3
let diff_mv_held = rbl_droop_mv_held - rref_droop_mv_held
meas tran leaky_level1 find v(leaky1) at=1.508u
let leaky_held = leaky_level1/supply
if leaky_held > 0.8
  let leaky_held = 1
else
  if leaky_held < 0.2
    let leaky_held = 0
  else
    echo "droop_pumped: leaky_held is neither high nor low"
    quit 1
  end
end

* ripple coupling into the stored difference
let coupling_mv = diff_mv_pumped - diff_mv_held

* figures
echo "well_mean_mv = $&well_mean_mv"
echo "well_ripple_mv = $&well_ripple_mv"
echo "rbl_droop_mv_pumped = $&rbl_droop_mv_pumped"
echo "rref_droop_mv_pumped = $&rref_droop_mv_pumped"
echo "diff_mv_pumped = $&diff_mv_pumped"
echo "rbl_droop_mv_held = $&rbl_droop_mv_held"
echo "rref_droop_mv_held = $&rref_droop_mv_held"
echo "diff_mv_held = $&diff_mv_held"
echo "coupling_mv = $&coupling_mv"
echo "leaky_pumped = $&leaky_pumped"
echo "leaky_held = $&leaky_held"
rusage totalcputime
.endc

.end
