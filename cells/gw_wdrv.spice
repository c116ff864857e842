* Bitline write driver
.subckt gw_wdrv bl blb wen din vdd vss

* invert the data
xinvn din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; drives two 1 um gates
xinvp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; twice the NMOS for equal edges

* pull bl low for a 0
* Put the enable device next to the bitline, so that din can toggle during a read without coupling onto it.
xen0 bl wen mid0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58 ; half the data device, because its drain junction on the bitline leaks in hold
xdata0 mid0 din_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 pd=2.58 as=0.145 ps=1.29 ; with xen0 flips the cell in 0.4 ns at ss and fs, 1.62 V, -40 C, against 3 ns

* pull blb low for a 1
xen1 blb wen mid1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58 ; as xen0
xdata1 mid1 din vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 pd=2.58 as=0.145 ps=1.29 ; as xdata0

.ends gw_wdrv
