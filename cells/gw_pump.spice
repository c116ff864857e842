* Well pump, negative, two flying caps
.subckt gw_pump phase en vpw vdd vss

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
xnext drive en vss vss vdd vdd drive_next sky130_fd_sc_hd__xor2_1
xstate stroke_clk drive_next vss vss vdd vdd drive drive_b sky130_fd_sc_hd__dfxbp_1

* stage the switch timing
* A stroke of either side runs: vss switch off and output switch on at drive_late1, plate falls at drive_later.
* The output switch therefore holds its flying node near vpw through the whole fall, so the output body can sit on vpw.
* Back again, the output switch turns off at drive itself, the vss switch closes at drive_late1, and the plate rises at drive_later.
* Both boost nodes move at drive_late1, one down as the other rises, so the restore PMOS of the rising node is on and clamps its overshoot to vss.
* The boost nodes rise slowly behind small gates, so each output gate rises ahead of its boost node and its driver's drain junction stays reverse-biased.
xlate1 drive vss vss vdd vdd drive_late1a sky130_fd_sc_hd__dlymetal6s2s_1
xlate2 drive_late1a vss vss vdd vdd drive_late1b sky130_fd_sc_hd__dlymetal6s2s_1
xlate3 drive_late1b vss vss vdd vdd drive_late1c sky130_fd_sc_hd__dlymetal6s2s_1
xlate4 drive_late1c vss vss vdd vdd drive_late1 sky130_fd_sc_hd__dlymetal6s2s_1
xlate5 drive_late1 vss vss vdd vdd drive_late2a sky130_fd_sc_hd__dlymetal6s2s_1
xlate6 drive_late2a vss vss vdd vdd drive_late2b sky130_fd_sc_hd__dlymetal6s2s_1
xlate7 drive_late2b vss vss vdd vdd drive_late2c sky130_fd_sc_hd__dlymetal6s2s_1
xlate8 drive_late2c vss vss vdd vdd drive_late sky130_fd_sc_hd__dlymetal6s2s_1
xlate9 drive_late vss vss vdd vdd drive_later1 sky130_fd_sc_hd__dlymetal6s2s_1
xlate10 drive_later1 vss vss vdd vdd drive_later2 sky130_fd_sc_hd__dlymetal6s2s_1
xlate11 drive_later2 vss vss vdd vdd drive_later3 sky130_fd_sc_hd__dlymetal6s2s_1
xlate12 drive_later3 vss vss vdd vdd drive_later sky130_fd_sc_hd__dlymetal6s2s_1
xlate_inv drive_later vss vss vdd vdd late_b sky130_fd_sc_hd__inv_2
xlate_buf late_b vss vss vdd vdd late_buf sky130_fd_sc_hd__inv_1
xaux_a drive_late1 vss vss vdd vdd aux_a sky130_fd_sc_hd__inv_1
xaux_b drive_late1 vss vss vdd vdd aux_b sky130_fd_sc_hd__buf_1
xhold_a drive drive_late1 vss vss vdd vdd hold_a sky130_fd_sc_hd__or2_1
xhold_b drive drive_late1 vss vss vdd vdd hold_b sky130_fd_sc_hd__nand2_1

* drive the bottom plates
* The drivers are 5 V devices, because the boost edges reach each plate through the vss switch gate and the flying cap and kick it past either rail.
* Both are weak on purpose. A slow fall keeps the output switch drop small, and a slow rise lets the vss switch hold its flying node at vss.
xplate_a_p plate_a late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; about 4 ns rise, so the vss switch is fully on before the flying node lifts
xplate_a_n plate_a late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; about 3 ns fall
xplate_b_p plate_b late_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xplate_a_p
xplate_b_n plate_b late_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xplate_a_n

* flying caps, top plate on the flying node
xfly_a fly_a plate_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, 7 to 17 mV a stroke into 10 pF
xfly_b fly_b plate_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; as xfly_a

* boost the vss switch gates below ground
* Each boost node swings from vss to about -vdd with only gates on it, so the switches start even with the well at 0 V.
xboost_a boost_a aux_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, about six times the gates it swings
xboost_b boost_b aux_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; as xboost_a
xboost_hold_a boost_a boost_b vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; restores the boost node to vss each cycle, fast enough to catch the first edge
xboost_hold_b boost_b boost_a vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xboost_hold_a

* precharge the flying nodes to vss
* The n-well of these PMOS is at vss.
xground_a fly_a boost_a vss vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 pd=20.6 as=2.9 ps=20.6 ; 0.25 ns with the flying cap, so the node follows a 2 ns plate edge
xground_b fly_b boost_b vss vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 pd=20.6 as=2.9 ps=20.6 ; as xground_a

* drive the output switch gates from vdd down to the boost node
* The low rail is the boost node rather than vpw, so the gate charge returns to vss and not to the well.
xgate_a_p out_gate_a hold_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 pd=6.58 as=0.87 ps=6.58 ; one 4 um gate within 0.3 ns
xgate_a_n out_gate_a hold_a boost_a boost_a sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; in the boost p-well, wide so the gate follows the boost edge without forward-biasing its drain
xgate_b_p out_gate_b hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 pd=6.58 as=0.87 ps=6.58 ; as xgate_a_p
xgate_b_n out_gate_b hold_b boost_b boost_b sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xgate_a_n

* deliver to the well
* The bodies sit on vpw, because the flying node never falls more than the switch drop below it.
xout_a vpw out_gate_a fly_a vpw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; carries the plate fall within 0.1 V
xout_b vpw out_gate_b fly_b vpw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; as xout_a

* isolate the boost wells
* These p-well junctions are capacitors. The kit's well diode has a near-zero series resistance, which stalls the time step on fast nodes and adds microamps of numerical current, while its real leakage is femtoamps.
cwell_boost_a boost_a vdd 8f ; junction estimate, 4 by 3 um p-well to deep n-well
cwell_boost_b boost_b vdd 8f ; junction estimate, as cwell_boost_a

* estimate the wire loads
cwire_fly_a fly_a vss 5f ; wire load estimate, cap top plate to two switches
cwire_fly_b fly_b vss 5f ; wire load estimate, as cwire_fly_a
cwire_plate_a plate_a vss 5f ; wire load estimate, met3 bottom plate to substrate and the driver route
cwire_plate_b plate_b vss 5f ; wire load estimate, as cwire_plate_a
cwire_boost_a boost_a vss 2f ; wire load estimate, cap top plate to three gates
cwire_boost_b boost_b vss 2f ; wire load estimate, as cwire_boost_a
cwire_out_gate_a out_gate_a vss 2f ; wire load estimate, driver to switch gate
cwire_out_gate_b out_gate_b vss 2f ; wire load estimate, as cwire_out_gate_a

* estimate the logic wire loads
* Bare kit-cell outputs overshoot the rails by up to 0.2 V from their own input coupling, which no routed net shows.
cwire_stroke_clk stroke_clk vss 2f ; wire load estimate, local route
cwire_drive_next drive_next vss 2f ; wire load estimate, local route
cwire_drive drive vss 2f ; wire load estimate, local route to four gates
cwire_drive_b drive_b vss 1f ; wire load estimate, unused output stub
cwire_phase_d phase_d vss 2f ; wire load estimate, local route
cwire_drive_late1 drive_late1 vss 2f ; wire load estimate, local route to five gates
cwire_drive_later drive_later vss 2f ; wire load estimate, local route
cwire_late_b late_b vss 2f ; wire load estimate, local route to the plate driver
cwire_late_buf late_buf vss 2f ; wire load estimate, local route to the plate driver
cwire_aux_a aux_a vss 2f ; wire load estimate, route to the boost cap
cwire_aux_b aux_b vss 2f ; wire load estimate, as cwire_aux_a
cwire_hold_a hold_a vss 2f ; wire load estimate, route to the gate driver
cwire_hold_b hold_b vss 2f ; wire load estimate, as cwire_hold_a

.ends gw_pump
