* Bitline isolation gates
.subckt gw_iso bl blb sa sab iso iso_b vdd vss

xn0 bl iso sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; passes the discharged bitline, under 1 kohm
xp0 bl iso_b sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; passes the bitline near vdda, where the NMOS is weak
xn1 blb iso sab vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; as xn0
xp1 blb iso_b sab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; as xp0

.ends gw_iso
