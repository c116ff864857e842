* Well settling and ripple from 0 V
.include ../cells/gw_bias.spice

.param code=15
.param target={-0.1-code*0.0333}
.param release=50.3n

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

* code bits and clamp release
vcode0 code0_source vss {vdd*(floor(code/1)-2*floor(code/2))}
rcode0 code0_source code0 100
vcode1 code1_source vss {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_source code1 100
vcode2 code2_source vss {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 code2_source code2 100
vcode3 code3_source vss {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 code3_source code3 100
vclamp_rel clamp_rel_source vss pwl(0 0 {release-50p} 0 {release+50p} {vdd})
rclamp_rel clamp_rel_source clamp_rel 100

* well bias
xbias clk phase code0 code1 code2 code3 clamp_rel vref vpw vdd vss gw_bias

* one column in hold, precharge on
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din sae dout vdda vdd vss vpw gw_bitcol
rwl0 vss wl0 100
rwl1 vss wl1 100
rwl2 vss wl2 100
rwl3 vss wl3 100
rwl4 vss wl4 100
rwl5 vss wl5 100
rwl6 vss wl6 100
rwl7 vss wl7 100
rwl8 vss wl8 100
rwl9 vss wl9 100
rwl10 vss wl10 100
rwl11 vss wl11 100
rwl12 vss wl12 100
rwl13 vss wl13 100
rwl14 vss wl14 100
rwl15 vss wl15 100
vpre_b pre_b_source vss 0
rpre_b pre_b_source pre_b 100
viso_b iso_b_source vss {vdd}
riso_b iso_b_source iso_b 100
riso vss iso 100
rwen vss wen 100
rdin vss din 100
rsae vss sae 100
cload_dout dout vss 10f
.ic v(xcol.q0)={vdd} v(xcol.qb0)=0
.ic v(xcol.q1)=0 v(xcol.qb1)={vdd}
.ic v(xcol.q2)={vdd} v(xcol.qb2)=0
.ic v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)={vdd} v(xcol.qb4)=0
.ic v(xcol.q5)=0 v(xcol.qb5)={vdd}
.ic v(xcol.q6)={vdd} v(xcol.qb6)=0
.ic v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)={vdd} v(xcol.qb8)=0
.ic v(xcol.q9)=0 v(xcol.qb9)={vdd}
.ic v(xcol.q10)={vdd} v(xcol.qb10)=0
.ic v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)={vdd} v(xcol.qb12)=0
.ic v(xcol.q13)=0 v(xcol.qb13)={vdd}
.ic v(xcol.q14)={vdd} v(xcol.qb14)=0
.ic v(xcol.q15)=0 v(xcol.qb15)={vdd}

* start the pump's floating nodes at vss, as after power-up
* An operating point leaves these capacitor-only nodes wherever the junction leakage puts them, up to vdd.
.ic v(xbias.xpump.boost_a)=0 v(xbias.xpump.boost_b)=0 v(xbias.xpump.fly_a)=0 v(xbias.xpump.fly_b)=0
.ic v(xbias.xpump.body_a)=0 v(xbias.xpump.body_b)=0

* well junctions of the other 15 columns, 240 cells of 2.5 by 1.6 um
* The n+ junctions are off cell devices, because the kit's n+ diode with its milliohm series resistance gives microamps of numerical noise at these areas.
* The p-well to deep n-well junction is its capacitance at 2 V reverse (0.22 fF/um2 and 0.25 fF/um of edge from the kit's diode, area in um2).
* The kit's diode itself is left out, because its near-zero series resistance adds up to 100 uA of numerical current at this area.
cwell_array vpw vdd 0.24p ; 960 um2 and 123 um of edge, 15/16 of the array
xjunction_high vdda vss vdda vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=36.6 pd=391 as=36.6 ps=391 ; high storage node and both bitline contacts a cell, 0.305 um2, as an off cell device
xjunction_low vss vss vss vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=51.25 pd=492 as=51.25 ps=492 ; low storage node and the pull-down sources a cell, 0.427 um2, as an off cell device

* save only what is measured
.save v(vpw) v(vdd) v(vss) v(vdda) v(clk) v(phase) v(clamp_rel) v(code0)
.save v(code1) v(code2) v(code3) v(xbias.xshift0.inb) v(xbias.xshift1.inb) v(xbias.xshift2.inb) v(xbias.xshift3.inb) v(xbias.xshift_clamp.inb)
.save v(xbias.tap) v(xbias.reference) v(xbias.pump_en) v(xbias.xcmp.clk_b) v(xbias.xcmp.tail) v(xbias.xcmp.drain_p) v(xbias.xcmp.drain_n) v(xbias.xcmp.set) v(xbias.xcmp.set_b)
.save v(xbias.xcmp.out_b) v(xbias.xpump.phase_d1) v(xbias.xpump.phase_d) v(xbias.xpump.stroke_clk) v(xbias.xpump.drive_next) v(xbias.xpump.drive) v(xbias.xpump.drive_b) v(xbias.xpump.plate_a)
.save v(xbias.xpump.plate_b) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6)
.save v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14)
.save v(wl15) v(pre_b) v(iso) v(iso_b) v(wen) v(din) v(sae) v(dout)
.save v(xcol.bl) v(xcol.blb) v(xcol.sa) v(xcol.sab) v(xcol.q0) v(xcol.q1) v(xcol.q2) v(xcol.q3)
.save v(xcol.q4) v(xcol.q5) v(xcol.q6) v(xcol.q7) v(xcol.q8) v(xcol.q9) v(xcol.q10) v(xcol.q11)
.save v(xcol.q12) v(xcol.q13) v(xcol.q14) v(xcol.q15) v(xcol.qb0) v(xcol.qb1) v(xcol.qb2) v(xcol.qb3)
.save v(xcol.qb4) v(xcol.qb5) v(xcol.qb6) v(xcol.qb7) v(xcol.qb8) v(xcol.qb9) v(xcol.qb10) v(xcol.qb11)
.save v(xcol.qb12) v(xcol.qb13) v(xcol.qb14) v(xcol.qb15) v(xcol.xwdrv.din_b) v(xcol.xwdrv.mid0) v(xcol.xwdrv.mid1) v(xcol.xsa.tail)
.save v(xcol.xdout.sa_low) v(xcol.xdout.sab_low) v(xcol.xdout.set_b) v(xcol.xdout.setm) v(xcol.xdout.reset_b) v(xcol.xdout.resetm) v(xcol.xdout.data) v(xcol.xdout.datam)
.save v(xcol.xdout.data_b) v(xcol.xdout.databm) v(xbias.xpump.fly_a) v(xbias.xpump.fly_b) v(xbias.xpump.body_a) v(xbias.xpump.body_b)
.save v(xbias.xpump.boost_a) v(xbias.xpump.boost_b) v(xbias.xpump.drive_late) v(xbias.xpump.drive_later) v(xbias.xpump.late_b) v(xbias.xpump.late_buf) v(xbias.xpump.aux_a) v(xbias.xpump.aux_b) v(xbias.xpump.out_gate_a) v(xbias.xpump.out_gate_b)
.save v(xbias.xpump.hold_a) v(xbias.xpump.hold_b) v(xbias.xpump.drive_late1)

.tran 0.1n {release+4u}

* hand the parameters to the control block
.csparam target_v={target}
.csparam release_s={release}

.control
run

* find the last time out of the 25 mV band
let target = $&target_v
let error = abs(v(vpw) - target)
let outside = error gt 0.025
let index = vector(length(time))
let last = vecmax(outside*index)
let final = length(time) - 1
let release = $&release_s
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
  let high = vecmax(v(vpw)*after - 10*(1-after))
  let low = -vecmax(-v(vpw)*after - 10*(1-after))
  let ripple_mv = (high - low)*1000
  let envelope_high_mv = (high - target)*1000
  let envelope_low_mv = (low - target)*1000
  echo "t_us = $&t_us"
  echo "ripple_mv = $&ripple_mv"
  echo "envelope_high_mv = $&envelope_high_mv"
  echo "envelope_low_mv = $&envelope_low_mv"
end

* bound the 1.8 V device voltages by the spread of their rail-bound nodes
let top = v(vdd)
let bottom = v(vdd)
foreach node vdd vss vdda clk phase clamp_rel code0 code1 code2 code3 xbias.xshift0.inb xbias.xshift1.inb xbias.xshift2.inb xbias.xshift3.inb xbias.xshift_clamp.inb xbias.pump_en xbias.xcmp.clk_b xbias.xcmp.tail xbias.xcmp.set xbias.xcmp.set_b xbias.xcmp.out_b xbias.xpump.phase_d1 xbias.xpump.phase_d xbias.xpump.stroke_clk xbias.xpump.drive_next xbias.xpump.drive xbias.xpump.drive_b xbias.xpump.plate_a xbias.xpump.plate_b xbias.xpump.drive_late xbias.xpump.drive_later xbias.xpump.late_b xbias.xpump.late_buf xbias.xpump.aux_a xbias.xpump.aux_b xbias.xpump.hold_a xbias.xpump.hold_b xbias.xpump.drive_late1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din sae dout xcol.bl xcol.blb xcol.sa xcol.sab xcol.q0 xcol.q1 xcol.q2 xcol.q3 xcol.q4 xcol.q5 xcol.q6 xcol.q7 xcol.q8 xcol.q9 xcol.q10 xcol.q11 xcol.q12 xcol.q13 xcol.q14 xcol.q15 xcol.qb0 xcol.qb1 xcol.qb2 xcol.qb3 xcol.qb4 xcol.qb5 xcol.qb6 xcol.qb7 xcol.qb8 xcol.qb9 xcol.qb10 xcol.qb11 xcol.qb12 xcol.qb13 xcol.qb14 xcol.qb15 xcol.xwdrv.din_b xcol.xwdrv.mid0 xcol.xwdrv.mid1 xcol.xsa.tail xcol.xdout.sa_low xcol.xdout.sab_low xcol.xdout.set_b xcol.xdout.setm xcol.xdout.reset_b xcol.xdout.resetm xcol.xdout.data xcol.xdout.datam xcol.xdout.data_b xcol.xdout.databm
  let top = 0.5*(top + v($node) + abs(top - v($node)))
  let bottom = 0.5*(bottom + v($node) - abs(bottom - v($node)))
end
let v18_max = vecmax(top - bottom)

* check the comparator input devices pair by pair
* Their tap, reference and drain nodes leave the rails while the well settles and at each strobe.
let tail = v(xbias.xcmp.tail)
let drain_p = v(xbias.xcmp.drain_p)
let drain_n = v(xbias.xcmp.drain_n)
let set = v(xbias.xcmp.set)
let set_b = v(xbias.xcmp.set_b)
let clk_b = v(xbias.xcmp.clk_b)
let tap = v(xbias.tap)
let reference = v(xbias.reference)
let spread = vecmax(abs(tap - tail))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(tap - drain_p))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_p - tail))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(reference - tail))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(reference - drain_n))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_n - tail))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_p - set_b))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_p - set))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_n - set))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_n - set_b))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_p - clk_b))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
let spread = vecmax(abs(drain_n - clk_b))
let v18_max = 0.5*(v18_max + spread + abs(v18_max - spread))
echo "v18_max = $&v18_max"

* forward bias of the pump junctions
* The vss and boost switches have their n-well at vss, the output switches and gate drivers their own p-wells, the plate drivers the rails.
let pump_forward = v(xbias.xpump.fly_a) - v(vss)
let bias = v(xbias.xpump.fly_b) - v(vss)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.boost_a) - v(vss)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.boost_b) - v(vss)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.body_a) - v(xbias.xpump.fly_a)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.body_a) - v(vpw)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.body_b) - v(xbias.xpump.fly_b)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.body_b) - v(vpw)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.plate_a) - v(vdd)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(vss) - v(xbias.xpump.plate_a)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.plate_b) - v(vdd)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(vss) - v(xbias.xpump.plate_b)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.boost_a) - v(xbias.xpump.out_gate_a)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.boost_b) - v(xbias.xpump.out_gate_b)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.out_gate_a) - v(vdd)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let bias = v(xbias.xpump.out_gate_b) - v(vdd)
let pump_forward = 0.5*(pump_forward + bias + abs(pump_forward - bias))
let pump_forward_v = vecmax(pump_forward)
echo "pump_forward_v = $&pump_forward_v"

* repeat after the release, leaving out the first edges from a cold pump
let running = time gt release
let pump_forward_running_v = vecmax(pump_forward*running - 10*(1 - running))
echo "pump_forward_running_v = $&pump_forward_running_v"

rusage totalcputime
.endc
.end
