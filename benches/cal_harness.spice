* Calibration harness: bias block, replica and gw_cal on the array's well load

* At 105 C the lines carry nanoamperes, so the replica droop bench's 1e-18 tolerances are not needed here.
.option gmin=1e-15 abstol=1e-13 method=gear klu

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

* reset and bias enable raised together, calibration enabled, code pins low
venable enable_source vss pwl(0 0 15n 0 15.1n {vdd})
rbias_en enable_source bias_en 100
rrst_n enable_source rst_n 100
vcal_en cal_en_source vss {vdd}
rcal_en cal_en_source cal_en 100
rcode_low vss code_low 100

* clock divider, clamp release and code mux of gw_ctrl
.include ctrl_clock.spice
xclock clk code_low code_low code_low code_low cal_code0 cal_code1 cal_code2 cal_code3 cal_en bias_en rst_n
+ phase clamp_rel code0 code1 code2 code3 vdd vss gw_ctrl_clock
cload_clk clk vss 15f ; the other clk pins of gw_ctrl, five gate inputs and the wire
cwire_phase phase vss 5f ; wire load estimate

* calibration logic, routed netlist
xcal clk rst_n cal_en clamp_rel leaky resolved cal_code0 cal_code1 cal_code2 cal_code3 done cal_fail
+ replica_pre_b replica_enable replica_sample replica_strobe vdd vss gw_cal
cdone done vss 10f ; pin load estimate
ccal_fail cal_fail vss 10f ; pin load estimate

* well bias
xbias clk phase code0 code1 code2 code3 clamp_rel vref vpw vdd vss gw_bias

* start the pump idle, as it rests while the well is clamped
.include pump_idle.spice
xpump_idle xbias.xpump.drive xbias.xpump.drive_b
+ xbias.xpump.xstate.a_1591_413# xbias.xpump.xstate.a_791_264# xbias.xpump.xstate.a_986_413# xbias.xpump.xstate.a_1150_159#
+ xbias.xpump.boost_a xbias.xpump.boost_b xbias.xpump.out_gate_a xbias.xpump.out_gate_b
+ xbias.xpump.fly_a xbias.xpump.fly_b
+ xbias.xpump.open_a xbias.xpump.open_b xbias.xpump.kick_out_a xbias.xpump.kick_out_b xbias.xpump.kick_ground_a xbias.xpump.kick_ground_b xbias.xpump.plate_a xbias.xpump.plate_b gw_pump_idle well=0 armed=0

* replica on the regulated well, its cells holding 0 on q
xreplica replica_pre_b replica_enable replica_sample replica_strobe leaky resolved vdda vdd vss vpw gw_replica
.include cal_replica_states.spice
.include dose_calibrate.spice

* well junctions of the array in hold, as in the settle bench
cwell_array vpw vdd 0.256p ; 1024 um2 and 131 um of edge
xjunction_high vdda vss vdda vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=77.95 pd=834.6 as=77.95 ps=834.6 ; high storage node and both bitline contacts, 0.609 um2 and 6.52 um a cell
xjunction_low vss vss vss vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=109.1 pd=1049.6 as=109.1 ps=1049.6 ; low storage node and both pull-down sources, 0.853 um2 and 8.20 um a cell

.save v(vpw) v(clamp_rel) v(done) v(cal_fail) v(leaky) v(resolved) v(clk)
.save v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
.save v(replica_pre_b) v(replica_enable) v(replica_sample) v(replica_strobe)
.save v(xreplica.rbl) v(xreplica.rref)
