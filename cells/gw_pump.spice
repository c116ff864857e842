* Well pump, negative, two flying caps
.subckt gw_pump phase en armed vpw vdd vss

* delay the phase past the comparator decision
* Eight short delay cells stand in for two long ones, because the long hvt PMOS of the dlygate cells fail the model check at ss, -40 C.
xdelay1 phase vss vss vdd vdd phase_d1 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay2 phase_d1 vss vss vdd vdd phase_d2 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay3 phase_d2 vss vss vdd vdd phase_d3 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay4 phase_d3 vss vss vdd vdd phase_d4 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay5 phase_d4 vss vss vdd vdd phase_d5 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay6 phase_d5 vss vss vdd vdd phase_d6 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay7 phase_d6 vss vss vdd vdd phase_d7 sky130_fd_sc_hd__dlymetal6s2s_1
xdelay8 phase_d7 vss vss vdd vdd phase_d sky130_fd_sc_hd__dlymetal6s2s_1
xedge phase phase_d vss vss vdd vdd stroke_clk sky130_fd_sc_hd__xnor2_1

* toggle the plates only while en is high
* The enable flop takes its own Q_N, so no gate outside it drives the data pin. An xor2_1 there was kicked 0.29 V below vss by the flop's clock edge at ss.
xstate stroke_clk drive_b en vss vss vdd vdd drive drive_b sky130_fd_sc_hd__edfxbp_1

* split each stroke into two phases that never overlap
* Each phase starts only once the other side's output-gate kick has fallen, so an output switch is off before the vss switch of its side closes.
* A vss switch opens one gate after its phase ends, ahead of the three gates that close the output switch of its side.
xopen_a drive_b kick_out_b vss vss vdd vdd open_a sky130_fd_sc_hd__nor2_1
xopen_b drive kick_out_a vss vss vdd vdd open_b sky130_fd_sc_hd__nor2_1

* kick the boost pairs
xkick_out_a open_a vss vss vdd vdd kick_out_a sky130_fd_sc_hd__buf_2
xkick_out_b open_b vss vss vdd vdd kick_out_b sky130_fd_sc_hd__buf_2

* hold both vss-switch kicks high until the clamp is released
* A boost node powers up at vss. Kicked up from there at the first stroke, it forward-biased its hold PMOS's
* drain by about 1.1 V before the other side's boost turned that PMOS on. With both kicks high while clamped,
* each boost node's first move after the release is down to -vdd, as in a running pump.
xkick_ground_a open_b armed vss vss vdd vdd kick_ground_a sky130_fd_sc_hd__nand2_2 ; as strong as the inv_2 it replaces
xkick_ground_b open_a armed vss vss vdd vdd kick_ground_b sky130_fd_sc_hd__nand2_2 ; as xkick_ground_a

* drive the bottom plates
* The drivers are 5 V devices, because the boost edges reach each plate through the switch gates and the flying cap and kick it past either rail.
* The pull-down shares its gate with the output-gate kick and the pull-up with the vss-switch kick, so a plate falls only with its output switch on and rises only with its vss switch on.
xplate_a_p plate_a kick_ground_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; about 4 ns rise, so the vss switch is fully on before the flying node lifts
xplate_a_n plate_a kick_out_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; about 3 ns fall, behind the output switch
xplate_b_p plate_b kick_ground_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xplate_a_p
xplate_b_n plate_b kick_out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xplate_a_n

* flying caps, top plate on the flying node
xfly_a fly_a plate_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, 7 to 17 mV a stroke into 10 pF
xfly_b fly_b plate_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; as xfly_a

* boost the vss switch gates from vss to about -vdd
xboost_a boost_a kick_ground_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, about six times the gates it swings
xboost_b boost_b kick_ground_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; as xboost_a
xboost_hold_a boost_a boost_b vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; restores the high level to vss once a stroke
xboost_hold_b boost_b boost_a vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xboost_hold_a

* boost the output switch gates from vpw to about vpw + vdd
* The pair only tops up what the flying node couples in, so almost no gate charge returns to the well.
xlift_a out_gate_a kick_out_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, about eight times the gates it swings
xlift_b out_gate_b kick_out_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; as xlift_a
xlift_hold_a out_gate_a out_gate_b vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; restores the low level to vpw once a stroke, in the output p-well
xlift_hold_b out_gate_b out_gate_a vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xlift_hold_a

* precharge the flying nodes to vss
* The n-well of these PMOS is at vss.
xground_a fly_a boost_a vss vss sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 pd=12.6 as=1.74 ps=12.6 ; 0.4 ns with the flying cap, narrow to inject little charge as it opens
xground_b fly_b boost_b vss vss sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 pd=12.6 as=1.74 ps=12.6 ; as xground_a

* hold the flying nodes against the gate kicks
* A switch that opens injects its channel charge, and a gate that rises couples in, while the flying node floats with only its wiring.
* The node swings only between vss and vpw, so this capacitor costs about 15% of the stroke at code 15 and far less at code 0.
xsteady_a fly_a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF keeps the kicks under 0.16 V
xsteady_b fly_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; as xsteady_a

* deliver to the well
* The bodies sit on vpw, because the flying node never falls more than the switch drop below it.
xout_a vpw out_gate_a fly_a vpw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; carries the plate fall within about 0.15 V
xout_b vpw out_gate_b fly_b vpw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; as xout_a

* estimate the wire loads
cwire_fly_a fly_a vss 5f ; wire load estimate, cap top plate to two switches
cwire_fly_b fly_b vss 5f ; wire load estimate, as cwire_fly_a
cwire_plate_a plate_a vss 5f ; wire load estimate, met3 bottom plate to substrate and the driver route
cwire_plate_b plate_b vss 5f ; wire load estimate, as cwire_plate_a
cwire_boost_a boost_a vss 2f ; wire load estimate, cap top plate to three gates
cwire_boost_b boost_b vss 2f ; wire load estimate, as cwire_boost_a
cwire_out_gate_a out_gate_a vss 2f ; wire load estimate, cap top plate to three gates
cwire_out_gate_b out_gate_b vss 2f ; wire load estimate, as cwire_out_gate_a

* estimate the logic wire loads
* Bare kit-cell outputs overshoot the rails by up to 0.2 V from their own input coupling, which no routed net shows.
cwire_stroke_clk stroke_clk vss 2f ; wire load estimate, local route
cwire_drive drive vss 2f ; wire load estimate, local route to one gate
cwire_drive_b drive_b vss 2f ; wire load estimate, local route to one gate and the flop's own data pin
cwire_phase_d1 phase_d1 vss 2f ; wire load estimate, local route
cwire_phase_d2 phase_d2 vss 2f ; wire load estimate, local route
cwire_phase_d3 phase_d3 vss 2f ; wire load estimate, local route
cwire_phase_d4 phase_d4 vss 2f ; wire load estimate, local route
cwire_phase_d5 phase_d5 vss 2f ; wire load estimate, local route
cwire_phase_d6 phase_d6 vss 2f ; wire load estimate, local route
cwire_phase_d7 phase_d7 vss 2f ; wire load estimate, local route
cwire_phase_d phase_d vss 2f ; wire load estimate, local route
cwire_open_a open_a vss 2f ; wire load estimate, local route to two gates
cwire_open_b open_b vss 2f ; wire load estimate, as cwire_open_a
cwire_kick_out_a kick_out_a vss 3f ; wire load estimate, route to the lift cap, plate driver and gate
cwire_kick_out_b kick_out_b vss 3f ; wire load estimate, as cwire_kick_out_a
cwire_kick_ground_a kick_ground_a vss 3f ; wire load estimate, route to the boost cap and plate driver
cwire_kick_ground_b kick_ground_b vss 3f ; wire load estimate, as cwire_kick_ground_a

.ends gw_pump
