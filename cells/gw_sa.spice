* Latch sense amplifier
.subckt gw_sa sa sab sae vdd vss

* amplify the difference
xn0 sa sab tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.4 ad=0.435 pd=3.58 as=0.218 ps=1.79 ; 0.6 um2 each, offset sigma about 6 mV
xn1 sab sa tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.4 ad=0.435 pd=3.58 as=0.218 ps=1.79 ; as xn0

* restore the high side
xp0 sa sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.4 ad=0.174 pd=1.78 as=0.087 ps=0.89 ; weak load, off until the common mode falls
xp1 sab sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.4 ad=0.174 pd=1.78 as=0.087 ps=0.89 ; as xp0

* fire on sae
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; L 0.3 because the tail leaks from the bitlines in hold, 8 pA against 13 pA at L 0.15 (ss, 105 C)

.ends gw_sa
