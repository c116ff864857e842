* Word-line driver
.subckt gw_rowdrv pa pb wl_en wl vdd vss

* decode the row
* wl_en arrives last, so its device sits next to the output and finds the stack below already discharged.
xnen wl_b wl_en mid1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 pd=2.58 as=0.105 ps=1.21 ; three in series still pull the driver gate down within 0.1 ns
xna mid1 pa mid2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 pd=1.21 as=0.105 ps=1.21 ; as xnen
xnb mid2 pb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 pd=1.21 as=0.29 ps=2.58 ; as xnen
xpen wl_b wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 pd=3.29 as=0.87 ps=6.58 ; one device alone lifts wl_b on clk fall, on the access path
xpa wl_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 pd=1.29 as=0.29 ps=2.58 ; as xpen
xpb wl_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 pd=1.29 as=0.29 ps=2.58 ; as xpen

* drive the word line
xdrvn wl wl_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; about 100 fF on the extracted columns, falls ahead of iso on the access path
xdrvp wl wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; 30 fF of word line rises within 0.3 ns at ss

.ends gw_rowdrv
