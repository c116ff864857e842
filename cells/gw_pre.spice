* Bitline precharge and equaliser
.subckt gw_pre bl blb pre_b vdda vdd

xpre0 bl pre_b vdda vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.244 ps=2.26 ; restores a fully discharged bitline to within 10 mV of vdda in 0.6 ns at ss, -40 C
xpre1 blb pre_b vdda vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.244 ps=2.26 ; as xpre0
xeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.122 ps=1.13 ; same as the precharge, shares both bitline diffusions

.ends gw_pre
