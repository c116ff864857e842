* Level shifter, vdd/vss to vdd/vpw
.subckt gw_lvlshift in out outb vdd vss vpw

* invert the input
xinvn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; drives four gates
xinvp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; twice the NMOS for an even edge

* pull up from vdd
xpullup follow inb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; only vdd of drive, wins against the limited latch
xpullup_b follow_b in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xpullup

* limit the latch while its side is pulled up
* Each latch NMOS reaches vpw through a series NMOS gated like the pull-up of its side. While that pull-up is on, the series gate sits at vss, so it sees at most abs(vpw) of drive and the latch cannot hold the side down.
xlimit follow inb hold vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; weak with its gate at vss, strong at vdd
xlimit_b follow_b in hold_b vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xlimit

* latch down to vpw
xlatch hold follow_b vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; carries the falling side to vpw
xlatch_b hold_b follow vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xlatch

* buffer the outputs
xout_p out follow_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; drives a 4 um 5 V gate within 0.3 ns
xout_n out follow_b vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; as xout_p
xoutb_p outb follow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xout_p
xoutb_n outb follow vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 pd=2.26 as=0.244 ps=2.26 ; as xout_n

* estimate the wire loads
cwire_out out vss 2f ; wire load estimate, local route to the next gate
cwire_outb outb vss 2f ; wire load estimate, as cwire_out

.ends gw_lvlshift
