* Test cell, 6T with two NMOS sizes
.subckt gw_bitcell bl blb wl q qb vdda vnw vss vpw
xpu0 q qb vdda vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xpu1 qb q vdda vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xpd0 q qb vss vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1 as=0.1
xpd1 qb q vss vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xax0 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xax1 blb wl qb vpw sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ; split line
.ends
