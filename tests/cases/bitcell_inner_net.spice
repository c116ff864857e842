* Test cell whose NMOS uses an inner net
.subckt gw_bitcell bl blb wl q qb vdda vnw vss vpw
xpd0 q qb hidden vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
