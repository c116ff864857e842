* Sensed data latch and output buffer
.subckt gw_dout sa sab sae dout vdd vss

* sense a falling latch node
xsan sa_low sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; equal widths put the threshold under vdd/2, so only a node that falls is seen
xsap sa_low sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsan
xsabn sab_low sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsan
xsabp sab_low sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xsan

* gate with sae
xsetn0 set_b sae setm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.088 ps=1.05 ; two in series, so twice the inverter width
xsetn1 setm sab_low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.088 pd=1.05 as=0.244 ps=2.26 ; as xsetn0
xsetp0 set_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; only releases the latch input
xsetp1 set_b sab_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; as xsetp0
xresetn0 reset_b sae resetm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.088 ps=1.05 ; as xsetn0
xresetn1 resetm sa_low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.088 pd=1.05 as=0.244 ps=2.26 ; as xsetn0
xresetp0 reset_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; as xsetp0
xresetp1 reset_b sa_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; as xsetp0

* hold the data
xdatan0 data set_b datam vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.088 ps=1.05 ; as xsetn0
xdatan1 datam data_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.088 pd=1.05 as=0.244 ps=2.26 ; as xsetn0
xdatap0 data set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.244 ps=2.26 ; sets fast, on the access path
xdatap1 data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.244 ps=2.26 ; as xdatap0
xdatabn0 data_b reset_b databm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.088 ps=1.05 ; as xsetn0
xdatabn1 databm data vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.088 pd=1.05 as=0.244 ps=2.26 ; as xsetn0
xdatabp0 data_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.244 ps=2.26 ; as xdatap0
xdatabp1 data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 pd=1.13 as=0.244 ps=2.26 ; as xdatap0

* drive the output
xoutn dout data_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 pd=1.88 as=0.189 ps=1.88 ; drives 10 fF and a buffer input
xoutp dout data_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 pd=3.18 as=0.377 ps=3.18 ; twice the NMOS for equal edges

.ends gw_dout
