* Well settling and ripple from 0 V
.include ../cells/gw_bias.spice

.param code=15
.param target={-0.1-code*0.0333}
.param enable=15n

* integrate with Gear on the sparse solver
* With the trapezoidal rule the kit-cell pins rang at successive time points (+0.11, -0.05, +0.03 V after a flop edge), which the device bound read as overshoot.
.option method=gear klu

* supplies and reference
vvss vss 0 0
vvdd vdd vss {vdd}
vvdda vdda vss {vdd}
vvref vref_source vss {vref}
rvref vref_source vref 100

* clock
vclk clk_source vss pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 100
cwire_clk clk vss 5f ; wire load estimate

* code pins, and reset and bias enable raised together
vcode0 code_in0_source vss {vdd*(floor(code/1)-2*floor(code/2))}
rcode0 code_in0_source code_in0 100
vcode1 code_in1_source vss {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code_in1_source code_in1 100
vcode2 code_in2_source vss {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 code_in2_source code_in2 100
vcode3 code_in3_source vss {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 code_in3_source code_in3 100
venable enable_source vss pwl(0 0 {enable-50p} 0 {enable+50p} {vdd})
rbias_en enable_source bias_en 100
rrst_n enable_source rst_n 100

* clock divider and clamp release of gw_ctrl
.include ctrl_clock.spice

* calibration inputs held low
rcal_low vss cal_low 100
xclock clk code_in0 code_in1 code_in2 code_in3 cal_low cal_low cal_low cal_low cal_low bias_en rst_n phase clamp_rel code0 code1 code2 code3 vdd vss gw_ctrl_clock
cload_clk clk vss 15f ; the other clk pins of gw_ctrl, five gate inputs and the wire
cwire_phase phase vss 5f ; wire load estimate

* well bias
xbias clk phase code0 code1 code2 code3 clamp_rel vref vpw vdd vss gw_bias

* start the pump idle, as it rests while the well is clamped
.include pump_idle.spice
xpump_idle xbias.xpump.drive xbias.xpump.drive_b
+ xbias.xpump.xstate.a_1591_413# xbias.xpump.xstate.a_791_264# xbias.xpump.xstate.a_986_413# xbias.xpump.xstate.a_1150_159#
+ xbias.xpump.boost_a xbias.xpump.boost_b xbias.xpump.out_gate_a xbias.xpump.out_gate_b
+ xbias.xpump.fly_a xbias.xpump.fly_b
+ xbias.xpump.open_a xbias.xpump.open_b xbias.xpump.kick_out_a xbias.xpump.kick_out_b xbias.xpump.kick_ground_a xbias.xpump.kick_ground_b xbias.xpump.plate_a xbias.xpump.plate_b gw_pump_idle well=0 armed=0

* well junctions of the array in hold, 256 cells of 2.5 by 1.6 um, bitlines precharged
* The areas are the drawn cell's, where no two devices share a diffusion. The column's periphery sits in the substrate.
* The n+ junctions are off cell devices, because the kit's n+ diode with its milliohm series resistance gives microamps of numerical noise at these areas.
* The p-well to deep n-well junction is its capacitance at 2 V reverse (0.22 fF/um2 and 0.25 fF/um of edge from the kit's diode, area in um2).
* The kit's diode itself is left out, because its near-zero series resistance adds up to 100 uA of numerical current at this area.
cwell_array vpw vdd 0.256p ; 1024 um2 and 131 um of edge
xjunction_high vdda vss vdda vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=77.95 pd=834.6 as=77.95 ps=834.6 ; high storage node and both bitline contacts, 0.609 um2 and 6.52 um a cell
xjunction_low vss vss vss vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=109.1 pd=1049.6 as=109.1 ps=1049.6 ; low storage node and both pull-down sources, 0.853 um2 and 8.20 um a cell

* save only what is measured
* The device bound include saves every net it reads.
.save v(vpw) v(clamp_rel)

* hand the parameters to the control block
.csparam target_v={target}

.control
set num_threads=1
* a step bound of 1 ns, and a run that ends 3.3 us after the release
tran 1n 3.35u

* keep the well waveform for the datasheet plot
set wr_singlescale
wrdata well_wave.txt v(vpw)

* take the release from the controller's clamp flop
let half = 0.5*v(vdd)[0]
meas tran release when v(clamp_rel)=$&half rise=1

* find the last time out of the 25 mV band
let target = $&target_v
let error = abs(v(vpw) - target)
let outside = error gt 0.025
let index = vector(length(time))
let last = vecmax(outside*index)
let final = length(time) - 1
if outside[final] > 0
  echo settle: vpw is outside the band at the end of the run
else
  let settled = time[last+1]
  let t_us = (settled - release)*1e6

  * take the envelope over the last microsecond, or from settling if later
  let start = time[final] - 1e-6
  if settled > start
    let start = settled
  end
  let after = time ge start
  let well_high = vecmax(v(vpw)*after - 10*(1-after))
  let well_low = -vecmax(-v(vpw)*after - 10*(1-after))
  let ripple_mv = (well_high - well_low)*1000
  let envelope_high_mv = (well_high - target)*1000
  let envelope_low_mv = (well_low - target)*1000
  echo "t_us = $&t_us"
  echo "ripple_mv = $&ripple_mv"
  echo "envelope_high_mv = $&envelope_high_mv"
  echo "envelope_low_mv = $&envelope_low_mv"
end

rusage totalcputime
.endc

* The include reads nets as v(name), which a control vector of the same name would shadow, so no vector above is named after a net.
.include bound_settle.spice

.control
* forward bias of the pump and comparator junctions
* The first figure covers the clamped start as well, and the second starts at the release.
let pump_forward_v = vecmax(junction_forward)
echo "pump_forward_v = $&pump_forward_v"
let running = time gt release
let pump_forward_running_v = vecmax(junction_forward*running - 10*(1 - running))
echo "pump_forward_running_v = $&pump_forward_running_v"
.endc
.end
