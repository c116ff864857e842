* Well comparator, StrongARM with PMOS input
.subckt gw_cmp clk inp inn out vdd vss

* invert the strobe
xclk_inv clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1

* tail and input pair
xtail tail clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; on while clk is high
xinp drain_p inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 pd=4.58 as=0.29 ps=2.29 ; long for matching at 0 V common mode
xinn drain_n inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 pd=4.58 as=0.29 ps=2.29 ; as xinp

* regenerate
xlatch_p_hi set_b set drain_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; passes the input current to the latch
xlatch_n_hi set set_b drain_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xlatch_p_hi
xlatch_p_lo set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58 ; holds the losing side at vss
xlatch_n_lo set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58 ; as xlatch_p_lo

* reset while clk is low
xreset_dp drain_p clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; minimum
xreset_dn drain_n clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; minimum
xreset_s set clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; minimum
xreset_sb set_b clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; minimum

* hold the drains near vss at the strobe
* As clk_b falls it couples through the reset gates, while the rising tail draws the input pair's channel charge from the drains. Bare drains dip to about -0.5 V, which puts more than vdd across the input devices and forward-biases the reset drains.
xdrain_cap_p drain_p vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; about 5.5 fF
xdrain_cap_n drain_n vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; as xdrain_cap_p

* hold the decision
* set rises on the inn side, which wins when inp is above inn.
xhold_q set_b out_b vss vss vdd vdd out sky130_fd_sc_hd__nor2_1
xhold_qb set out vss vss vdd vdd out_b sky130_fd_sc_hd__nor2_1

* estimate the wire loads
cwire_out out vss 3f ; wire load estimate, comparator to pump
cwire_set set vss 0.5f ; wire load estimate, local
cwire_set_b set_b vss 0.5f ; wire load estimate, local
cwire_out_b out_b vss 1f ; wire load estimate, local

.ends gw_cmp
