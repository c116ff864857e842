* Replica droop comparator
.subckt gw_dcmp rbl rref strobe leaky vdd vss

* sample the lines
* The lines float at about 30 fF and the input gates switch about 15 fF when the tail fires, so the
* comparator is cut off from the lines before it fires and kickback lands on the sampled gates alone.
* The sampling capacitors keep the gates above 1 V through the kick. Without them the pair is kicked
* down to 0.8 V, nearly off, and a 5 mV difference resolves slowly and can come out wrong.
xsample_rbl rbl strobe in_rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; minimum size for the least injected charge
xsample_rref rref strobe in_rref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.061 ps=0.71 ; as xsample_rbl
xhold_rbl in_rbl vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, two thirds of the pair gate in inversion
xhold_rref in_rref vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; as xhold_rbl

* fire after sampling
xfire_delay strobe vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_1 ; about 50 ps behind the sampling switches
xfire_drv strobe_b vss vss vdd vdd fire sky130_fd_sc_hd__inv_2 ; tail and five reset gates

* compare the lines
xin_rbl node_rbl in_rbl tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 pd=5.58 as=0.363 ps=2.79 ; 2.5 um2 for about 3 mV threshold sigma
xin_rref node_rref in_rref tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 pd=5.58 as=0.363 ps=2.79 ; as xin_rbl
xtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; decides within 1 ns, speed is not needed here

* regenerate
xlatn_rbl out_rbl out_rref node_rbl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; longer than minimum, so its mismatch counts little against the pair
xlatn_rref out_rref out_rbl node_rref vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xlatn_rbl
xlatp_rbl out_rbl out_rref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xlatn_rbl
xlatp_rref out_rref out_rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xlatn_rbl

* reset while fire is low
* The tail is held at vdd as well, so the input pair sits off at a fixed point and its gate charge does not drift onto the lines during the window.
xrst_tail tail fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; restores a few fF within the low phase
xrst_out_rbl out_rbl fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xrst_tail
xrst_out_rref out_rref fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xrst_tail
xrst_node_rbl node_rbl fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xrst_tail
xrst_node_rref node_rref fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xrst_tail

* buffer the latch outputs
* Equal inverters keep the latch outputs loaded alike whatever the held decision is. A NAND latch hung on
* them directly loads one side more through its conducting stack and favours the previous result.
xsense_rbl out_rbl vss vss vdd vdd rbl_high sky130_fd_sc_hd__inv_1 ; smallest load on the latch outputs
xsense_rref out_rref vss vss vdd vdd rref_high sky130_fd_sc_hd__inv_1 ; as xsense_rbl

* hold the decision
* rref_high rises when rref is the higher line, which means rbl drooped more and the replica is leaky.
xset rbl_high leaky_b vss vss vdd vdd leaky sky130_fd_sc_hd__nor2_1 ; drives the calibration logic input
xclear rref_high leaky vss vss vdd vdd leaky_b sky130_fd_sc_hd__nor2_1 ; as xset

.ends gw_dcmp
