* Well clamp to vss
.subckt gw_clamp gate vpw vss

xclamp vss gate vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; sinks the pump's full output within 10 mV of vss

.ends gw_clamp
