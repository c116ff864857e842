* Replica column and droop comparator
.subckt gw_replica rpre_b strobe vstep leaky vdda vdd vss vpw

* hold worst-case data on the replica bitline
* Word lines sit at vss and qb is strapped to vdda, so every access transistor leaks from rbl into a low q.
xcell0 rbl vdda vss q0 vdda vdda vdd vss vpw gw_bitcell
xcell1 rbl vdda vss q1 vdda vdda vdd vss vpw gw_bitcell
xcell2 rbl vdda vss q2 vdda vdda vdd vss vpw gw_bitcell
xcell3 rbl vdda vss q3 vdda vdda vdd vss vpw gw_bitcell
xcell4 rbl vdda vss q4 vdda vdda vdd vss vpw gw_bitcell
xcell5 rbl vdda vss q5 vdda vdda vdd vss vpw gw_bitcell
xcell6 rbl vdda vss q6 vdda vdda vdd vss vpw gw_bitcell
xcell7 rbl vdda vss q7 vdda vdda vdd vss vpw gw_bitcell
xcell8 rbl vdda vss q8 vdda vdda vdd vss vpw gw_bitcell
xcell9 rbl vdda vss q9 vdda vdda vdd vss vpw gw_bitcell
xcell10 rbl vdda vss q10 vdda vdda vdd vss vpw gw_bitcell
xcell11 rbl vdda vss q11 vdda vdda vdd vss vpw gw_bitcell
xcell12 rbl vdda vss q12 vdda vdda vdd vss vpw gw_bitcell
xcell13 rbl vdda vss q13 vdda vdda vdd vss vpw gw_bitcell
xcell14 rbl vdda vss q14 vdda vdda vdd vss vpw gw_bitcell
xcell15 rbl vdda vss q15 vdda vdda vdd vss vpw gw_bitcell

* leak like two unirradiated cells a row
* Enclosed-layout devices have no shallow-trench edge, so the dose model adds nothing to rref.
xleak0 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak1 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak2 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak3 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak4 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak5 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak6 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak7 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak8 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak9 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak10 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak11 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak12 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak13 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak14 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain
xleak15 rref vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.061 pd=0.71 as=0.24 ps=2.0 ; twice the access width, inner drain as small as an access drain

* precharge both lines
* Long channels keep the off-state current near 1 pA at 105 C, because it restores the line during the window.
xpre_rbl rbl rpre_b vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; 40 fF restored within one clk period
xpre_rref rref rpre_b vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; as xpre_rbl

* step rref down at release
* The plate swings between vss and the low tap vstep, so the step follows vref and not the supply.
xrpre_n rpre rpre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; two gate loads
xrpre_p rpre rpre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xrpre_n
xstep_high plate rpre vstep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; passes a low tap fully, 1 fF in under 1 ns
xstep_low plate rpre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; as xstep_high
xcstep plate rref vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; smallest kit vpp, about 0.8 fF
xcstep_dummy vss rbl vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; matches xcstep on rbl with a quiet plate

* match the well coupling
* rbl sees the well through 16 access drains and rref through none, so rref gets an equal capacitor to vpw.
xcwell0 vpw rref vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; two make the 1.6 fF of the access drains at -0.6 V
xcwell1 vpw rref vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; as xcwell0

* match the line capacitances
* The leakers are twice as wide as the access transistors, so rref carries more overlap and junction than rbl.
xctrim rbl vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16 ; 3.4 fF, the measured difference with the well capacitors in place

* estimate the wire loads
cwire_rbl rbl vss 10f ; wire load estimate, 16 cell pitches of met2 plus the comparator run
cwire_rref rref vss 10f ; wire load estimate, as cwire_rbl

* decide at the end of the window
xdcmp rbl rref strobe leaky vdd vss gw_dcmp

.ends gw_replica
