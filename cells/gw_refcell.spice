* Reference cell, 6T with enclosed-layout NMOS
.subckt gw_refcell bl blb wl q qb vdda vnw vss vpw

* hold the state
* Each NMOS is an enclosed-layout ring of the smallest size. The kit has no model for it, so it is simulated
* as nfet_01v8 at the ring's effective width, with the inner diffusion as drain. No edge device is added.
xpu0 q qb vdda vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.061 ps=0.71 m=2 ; two bit-cell pull-ups, so the pull-up part is doubled too
xpu1 qb q vdda vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.061 ps=0.71 m=2 ; as xpu0
xpd0 q qb vss vpw sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.09 pd=1.2 as=0.62 ps=3.6 ; smallest ring, 1.5 um effective width, inner drain
xpd1 qb q vss vpw sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.09 pd=1.2 as=0.62 ps=3.6 ; as xpd0

* access the bitlines
xax0 bl wl q vpw sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.09 pd=1.2 as=0.62 ps=3.6 ; smallest ring, inner diffusion on the bitline
xax1 blb wl qb vpw sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.09 pd=1.2 as=0.62 ps=3.6 ; as xax0

.ends gw_refcell
