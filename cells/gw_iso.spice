* Bitline isolation gates
.subckt gw_iso bl blb sa sab iso_b vdd

* An NMOS beside each PMOS would put two n+ junctions on every bitline, whose leakage does not follow the well bias.
xp0 bl iso_b sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; the sense nodes follow the bitline only near vdda, where a PMOS passes well
xp1 blb iso_b sab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; as xp0

.ends gw_iso
