* Replica droop comparator with correlated double sampling
.subckt gw_dcmp rbl rref enable sample strobe leaky resolved vdda vdd vss

* amplify rbl against rref
* The pair runs in moderate inversion with its gates on the lines, so it adds only gate load there.
* The tail is a resistor, so the load drop is a fixed fraction of the source voltage at every corner.
xdroop_in_rbl droop_out_rbl rbl droop_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=0.58 ps=4.29 ; 2 um2 on the line, its offset is stored
xdroop_in_rref droop_out_rref rref droop_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=0.58 ps=4.29 ; as xdroop_in_rbl
xdroop_load_rbl vdd droop_out_rbl vss sky130_fd_pr__res_high_po_0p35 l=47 ; 50 kohm, about 0.5 V drop
xdroop_load_rref vdd droop_out_rref vss sky130_fd_pr__res_high_po_0p35 l=47 ; as xdroop_load_rbl
xdroop_tail droop_source droop_tail vss sky130_fd_pr__res_high_po_0p35 l=43 ; 46 kohm, about 20 uA
xdroop_enable droop_tail enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; a few kohm, counted in the tail

* amplify rref against its held value
xtrip_in_rref trip_out_rref rref trip_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=0.58 ps=4.29 ; as xdroop_in_rbl
xtrip_in_held trip_out_held held trip_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=0.58 ps=4.29 ; as xdroop_in_rbl
xtrip_load_rref vdd trip_out_rref vss sky130_fd_pr__res_high_po_0p35 l=47 ; as xdroop_load_rbl
xtrip_load_held vdd trip_out_held vss sky130_fd_pr__res_high_po_0p35 l=47 ; as xdroop_load_rbl
xtrip_tail trip_source trip_tail vss sky130_fd_pr__res_high_po_0p35 l=43 ; as xdroop_tail
xtrip_enable trip_tail enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_enable

* hold a copy of the line level
* held follows vdda until sample rises, then a step of vdd x 0.8 fF / 1 pF lowers it by about 1.4 mV.
* With the switch charge the trip of the decision comes to 1.2 to 2.2 mV (dcmp_offset).
* It is taken from vdda and not from rref, so the 1 pF never loads the line.
xheld_switch vdda sample held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; minimum, for the least injected charge
xheld_cap held vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, sets the trip with xtrip_step
xtrip_delay0 sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1 ; step lands after the switches open
xtrip_delay1 sample_b vss vss vdd vdd sample_late sky130_fd_sc_hd__inv_1
xtrip_delay2 sample_late vss vss vdd vdd step_b sky130_fd_sc_hd__inv_1
xtrip_step step_b held vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; smallest kit vpp, about 0.8 fF

* store the amplified difference
* The couplers store the preamplifier outputs while sample is low. From sample rise on, the latch
* inputs move only by the change since then, so the preamplifier offset and the lines' reset noise
* and release step drop out.
xdroop_store_rbl droop_out_rbl droop_gate_rbl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, settles through the load in 3 ns
xdroop_store_rref droop_out_rref droop_gate_rref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; as xdroop_store_rbl
xtrip_store_rref trip_out_rref trip_gate_rref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; as xdroop_store_rbl
xtrip_store_held trip_out_held trip_gate_held sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; as xdroop_store_rbl
xdroop_zero_rbl droop_gate_rbl sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; minimum, for the least injected charge
xdroop_zero_rref droop_gate_rref sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; as xdroop_zero_rbl
xtrip_zero_rref trip_gate_rref sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; as xdroop_zero_rbl
xtrip_zero_held trip_gate_held sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; as xdroop_zero_rbl

* fire the droop latch on strobe rise, the trip latch on strobe fall
* Both latches stay fired until sample falls. The droop latch kicks rref through the preamplifiers when
* it fires or resets, and the kick takes a few nanoseconds to leave the trip gates. Fired together, the
* two latches also shifted the droop decision by about 1.3 mV.
xfire_arm strobe vdd sample vss vss vdd vdd fire_armed sky130_fd_sc_hd__dfrtp_1
xfire_buffer fire_armed vss vss vdd vdd fire_b sky130_fd_sc_hd__inv_1
xfire_driver fire_b vss vss vdd vdd fire sky130_fd_sc_hd__inv_2 ; one tail and four reset gates
xtrip_arm strobe vdd sample vss vss vdd vdd trip_fire sky130_fd_sc_hd__dfrtn_1 ; as xfire_driver

* latch the droop difference
* A gate fed from the rbl side rises when rbl falls, because the preamplifier inverts.
xdroop_latch_in_rbl droop_node_rbl droop_gate_rbl droop_latch_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.218 ps=1.79 ; its offset is divided by the preamplifier gain
xdroop_latch_in_rref droop_node_rref droop_gate_rref droop_latch_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.218 ps=1.79 ; as xdroop_latch_in_rbl
xdroop_latch_tail droop_latch_tail fire vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; decides within 1 ns
xdroop_latch_n_rbl droop_decide_rbl droop_decide_rref droop_node_rbl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; longer than minimum for matching
xdroop_latch_n_rref droop_decide_rref droop_decide_rbl droop_node_rref vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xdroop_latch_p_rbl droop_decide_rbl droop_decide_rref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xdroop_latch_p_rref droop_decide_rref droop_decide_rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xdroop_reset_decide_rbl droop_decide_rbl fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; restores a few fF within the low phase
xdroop_reset_decide_rref droop_decide_rref fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl
xdroop_reset_node_rbl droop_node_rbl fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl
xdroop_reset_node_rref droop_node_rref fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl

* latch the reference droop against the trip
xtrip_latch_in_rref trip_node_rref trip_gate_rref trip_latch_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.218 ps=1.79 ; as xdroop_latch_in_rbl
xtrip_latch_in_held trip_node_held trip_gate_held trip_latch_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 pd=3.58 as=0.218 ps=1.79 ; as xdroop_latch_in_rbl
xtrip_latch_tail trip_latch_tail trip_fire vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xdroop_latch_tail
xtrip_latch_n_rref trip_decide_rref trip_decide_held trip_node_rref vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xtrip_latch_n_held trip_decide_held trip_decide_rref trip_node_held vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xtrip_latch_p_rref trip_decide_rref trip_decide_held vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xtrip_latch_p_held trip_decide_held trip_decide_rref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xdroop_latch_n_rbl
xtrip_reset_decide_rref trip_decide_rref trip_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl
xtrip_reset_decide_held trip_decide_held trip_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl
xtrip_reset_node_rref trip_node_rref trip_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl
xtrip_reset_node_held trip_node_held trip_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xdroop_reset_decide_rbl

* buffer the latch outputs
* Two equal inverters a side keep the latch outputs loaded alike whatever the held decision is. With one,
* the state of the output latch behind it still loaded one side more and gave about 1 mV of offset.
xdroop_sense_rbl droop_decide_rbl vss vss vdd vdd rbl_won sky130_fd_sc_hd__inv_1 ; high when rbl drooped more
xdroop_sense_rref droop_decide_rref vss vss vdd vdd rref_won sky130_fd_sc_hd__inv_1 ; high when rref drooped more
xdroop_buffer_rbl rbl_won vss vss vdd vdd rbl_won_b sky130_fd_sc_hd__inv_1
xdroop_buffer_rref rref_won vss vss vdd vdd rref_won_b sky130_fd_sc_hd__inv_1
xtrip_sense_rref trip_decide_rref vss vss vdd vdd rref_past sky130_fd_sc_hd__inv_1 ; high when rref fell past the trip
xtrip_sense_held trip_decide_held vss vss vdd vdd rref_short sky130_fd_sc_hd__inv_1 ; high when it did not
xtrip_buffer_rref rref_past vss vss vdd vdd rref_past_b sky130_fd_sc_hd__inv_1
xtrip_buffer_held rref_short vss vss vdd vdd rref_short_b sky130_fd_sc_hd__inv_1

* hold the decisions
xleaky_set rbl_won_b leaky_b vss vss vdd vdd leaky sky130_fd_sc_hd__nand2_1
xleaky_clear rref_won_b leaky vss vss vdd vdd leaky_b sky130_fd_sc_hd__nand2_1
xresolved_set rref_past_b resolved_b vss vss vdd vdd resolved sky130_fd_sc_hd__nand2_1
xresolved_clear rref_short_b resolved vss vss vdd vdd resolved_b sky130_fd_sc_hd__nand2_1

* estimate the wire loads
cwire_droop_gate_rbl droop_gate_rbl vss 1f ; wire load estimate, local
cwire_droop_gate_rref droop_gate_rref vss 1f ; wire load estimate, local
cwire_trip_gate_rref trip_gate_rref vss 1f ; wire load estimate, local
cwire_trip_gate_held trip_gate_held vss 1f ; wire load estimate, local

.ends gw_dcmp
