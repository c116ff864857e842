* Well pump, negative, two flying caps
.subckt gw_pump phase en vpw vdd vss

* delay the phase past the comparator decision
xdelay1 phase vss vss vdd vdd phase_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 phase_d1 vss vss vdd vdd phase_d sky130_fd_sc_hd__dlygate4sd3_1
xedge phase phase_d vss vss vdd vdd stroke_clk sky130_fd_sc_hd__xnor2_1

* toggle the plates only while en is high
xnext drive en vss vss vdd vdd drive_next sky130_fd_sc_hd__xor2_1
xstate stroke_clk drive_next vss vss vdd vdd drive drive_b sky130_fd_sc_hd__dfxbp_1

* stage the switch timing
* Each output switch turns off one delay before its plate rises and on once its plate is down.
* Each vss switch turns off half a delay before its plate falls and on as it rises.
* Both plates are two gates behind drive_late, like the boost nodes, so neither flying node rises before its vss switch is on.
* Either way no charge flows back from the well or in from vss.
xlate1 drive vss vss vdd vdd drive_late1 sky130_fd_sc_hd__dlygate4sd3_1
xlate2 drive_late1 vss vss vdd vdd drive_late sky130_fd_sc_hd__dlygate4sd3_1
xlater drive_late vss vss vdd vdd drive_later sky130_fd_sc_hd__dlygate4sd3_1
xlate_inv drive_late vss vss vdd vdd late_b sky130_fd_sc_hd__inv_2
xlate_buf late_b vss vss vdd vdd late_buf sky130_fd_sc_hd__inv_1
xaux_a drive_late1 drive_late vss vss vdd vdd aux_a sky130_fd_sc_hd__nand2_2
xaux_b drive_late1 drive_late vss vss vdd vdd aux_b sky130_fd_sc_hd__or2_2
xhold_a drive drive_later vss vss vdd vdd hold_a sky130_fd_sc_hd__or2_1
xhold_b drive drive_later vss vss vdd vdd hold_b sky130_fd_sc_hd__nand2_1

* drive the bottom plates
* The drivers are weak on purpose. A slow plate edge lets the vss switch follow the flying node, which keeps its junction out of forward bias.
xplate_a_p plate_a late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; about 3 ns edge into the flying cap
xplate_a_n plate_a late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; matches xplate_a_p
xplate_b_p plate_b late_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xplate_a_p
xplate_b_n plate_b late_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xplate_a_n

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
xground_a fly_a boost_a vss vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 pd=20.6 as=2.9 ps=20.6 ; 0.25 ns with the flying cap, so the node follows a 3 ns plate edge
xground_b fly_b boost_b vss vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 pd=20.6 as=2.9 ps=20.6 ; as xground_a

* drive the output switch gates from vdd down to the boost node
* The low rail is the boost node rather than vpw, so the gate charge returns to vss and not to the well.
xgate_a_p out_gate_a hold_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; one 2 um gate within 0.5 ns
xgate_a_n out_gate_a hold_a boost_a boost_a sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; in the boost p-well
xgate_b_p out_gate_b hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xgate_a_p
xgate_b_n out_gate_b hold_b boost_b boost_b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xgate_a_n

* deliver to the well
xout_a vpw out_gate_a fly_a body_a sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; empties the flying cap within 2 ns, small gate charge
xout_b vpw out_gate_b fly_b body_b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xout_a

* keep each output body at the lower of its terminals
xbody_a_fly body_a vpw fly_a body_a sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; small, loads only the body
xbody_a_well body_a fly_a vpw body_a sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xbody_a_fly
xbody_b_fly body_b vpw fly_b body_b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xbody_a_fly
xbody_b_well body_b fly_b vpw body_b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xbody_a_fly

* isolate the body and boost wells
* These p-well junctions are capacitors. The kit's well diode has a near-zero series resistance, which stalls the time step on fast nodes and adds microamps of numerical current, while its real leakage is femtoamps.
cwell_a body_a vdd 13f ; junction estimate, 6 by 5 um p-well to deep n-well at 2 V reverse
cwell_b body_b vdd 13f ; junction estimate, as cwell_a
cwell_boost_a boost_a vdd 8f ; junction estimate, 4 by 3 um p-well to deep n-well
cwell_boost_b boost_b vdd 8f ; junction estimate, as cwell_boost_a

* estimate the wire loads
cwire_fly_a fly_a vss 5f ; wire load estimate, cap top plate to four switches
cwire_fly_b fly_b vss 5f ; wire load estimate, as cwire_fly_a
cwire_plate_a plate_a vss 5f ; wire load estimate, met3 bottom plate to substrate and the driver route
cwire_plate_b plate_b vss 5f ; wire load estimate, as cwire_plate_a
cwire_boost_a boost_a vss 2f ; wire load estimate, cap top plate to three gates
cwire_boost_b boost_b vss 2f ; wire load estimate, as cwire_boost_a

.ends gw_pump
