* Sensed data latch and output buffer
.subckt gw_dout sa sab sae dout vdd vss

* sense a falling latch node
xsan sa_low sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; equal widths put the threshold under vdd/2, so only a node that falls is seen
xsap sa_low sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsan
xsabn sab_low sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsan
xsabp sab_low sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsan

* gate with sae
xsetn0 set_b sae setm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; two in series against the latch gates and 5.5 fF of wiring
xsetn1 setm sab_low vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xsetn0
xsetp0 set_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; only releases the latch input
xsetp1 set_b sab_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsetp0
xresetn0 reset_b sae resetm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xsetn0
xresetn1 resetm sa_low vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xsetn0
xresetp0 reset_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsetp0
xresetp1 reset_b sa_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsetp0

* hold the data
* The latch nodes carry about 7.5 fF of column wiring each, so the latch is sized well above the kit gates.
xdatan0 data set_b datam vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; two in series against the wiring, on the access path
xdatan1 datam data_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xdatan0
xdatap0 data set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; sets fast, on the access path
xdatap1 data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xdatap0
xdatabn0 data_b reset_b databm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xdatan0
xdatabn1 databm data vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xdatan0
xdatabp0 data_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xdatap0
xdatabp1 data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58 ; as xdatap0

* drive the output
xoutn dout data_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 pd=3.18 as=0.377 ps=3.18 ; 10 fF, a buffer input and 8.4 fF of column wiring
xoutp dout data_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 pd=5.78 as=0.754 ps=5.78 ; twice the NMOS for equal edges

.ends gw_dout
