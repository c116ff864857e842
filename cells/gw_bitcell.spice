* Bit cell, 6T in isolated p-well
.subckt gw_bitcell bl blb wl q qb vdda vnw vss vpw

* hold the state
* Junction areas are those of the drawn column, where every device has a diffusion of its own.
xpu0 q qb vdda vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 ; L 0.15 leaks 1.2 nA at 105 C, longer than 0.5 leaks more at 1.98 V
xpu1 qb q vdda vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 ; as xpu0
xpd0 q qb vss vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 ; cell ratio 2, wide for read current under reverse bias
xpd1 qb q vss vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 ; as xpd0

* access the bitlines
xax0 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 ; minimum width, half of the pull-down
xax1 blb wl qb vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 ; as xax0

.ends gw_bitcell
