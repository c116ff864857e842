* Replica column and reference line
.subckt gw_replica rpre_b enable sample strobe leaky resolved vdda vdd vss vpw

* hold the whole cell current on rbl
* Supply and both bitlines of every replica cell hang on rbl with the word lines at vss, so the line
* carries pull-up, pull-down, access and junction leakage alike. Either stored state leaks the same.
xcell0 rbl rbl vss q0 qb0 rbl vdd vss vpw gw_bitcell
xcell1 rbl rbl vss q1 qb1 rbl vdd vss vpw gw_bitcell
xcell2 rbl rbl vss q2 qb2 rbl vdd vss vpw gw_bitcell
xcell3 rbl rbl vss q3 qb3 rbl vdd vss vpw gw_bitcell
xcell4 rbl rbl vss q4 qb4 rbl vdd vss vpw gw_bitcell
xcell5 rbl rbl vss q5 qb5 rbl vdd vss vpw gw_bitcell
xcell6 rbl rbl vss q6 qb6 rbl vdd vss vpw gw_bitcell
xcell7 rbl rbl vss q7 qb7 rbl vdd vss vpw gw_bitcell
xcell8 rbl rbl vss q8 qb8 rbl vdd vss vpw gw_bitcell
xcell9 rbl rbl vss q9 qb9 rbl vdd vss vpw gw_bitcell
xcell10 rbl rbl vss q10 qb10 rbl vdd vss vpw gw_bitcell
xcell11 rbl rbl vss q11 qb11 rbl vdd vss vpw gw_bitcell
xcell12 rbl rbl vss q12 qb12 rbl vdd vss vpw gw_bitcell
xcell13 rbl rbl vss q13 qb13 rbl vdd vss vpw gw_bitcell
xcell14 rbl rbl vss q14 qb14 rbl vdd vss vpw gw_bitcell
xcell15 rbl rbl vss q15 qb15 rbl vdd vss vpw gw_bitcell

* hold twice an undosed cell on rref
* Enclosed-layout cells have no trench edge, so the dose model adds nothing here. Their p-well is at vss.
* With the drawn cell's junctions one such cell holds 2.2 to 3.4 times a plain cell's current at 105 C,
* depending on the corner, so twelve of them stand for twice the sixteen replica cells in the middle of that range.
xreference0 rref rref vss reference_q0 reference_qb0 rref vdd vss vss gw_refcell
xreference1 rref rref vss reference_q1 reference_qb1 rref vdd vss vss gw_refcell
xreference2 rref rref vss reference_q2 reference_qb2 rref vdd vss vss gw_refcell
xreference3 rref rref vss reference_q3 reference_qb3 rref vdd vss vss gw_refcell
xreference4 rref rref vss reference_q4 reference_qb4 rref vdd vss vss gw_refcell
xreference5 rref rref vss reference_q5 reference_qb5 rref vdd vss vss gw_refcell
xreference6 rref rref vss reference_q6 reference_qb6 rref vdd vss vss gw_refcell
xreference7 rref rref vss reference_q7 reference_qb7 rref vdd vss vss gw_refcell
xreference8 rref rref vss reference_q8 reference_qb8 rref vdd vss vss gw_refcell
xreference9 rref rref vss reference_q9 reference_qb9 rref vdd vss vss gw_refcell
xreference10 rref rref vss reference_q10 reference_qb10 rref vdd vss vss gw_refcell
xreference11 rref rref vss reference_q11 reference_qb11 rref vdd vss vss gw_refcell

* precharge both lines
* Long channels keep the off-state current near 1 pA at 105 C, because it restores the line during the window.
xpre_rbl rbl rpre_b vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; 60 fF restored within one clk period
xpre_rref rref rpre_b vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 pd=0.71 as=0.122 ps=1.42 ; as xpre_rbl

* match the line capacitances
* A reference cell loads its line with about 11.8 fF and a bit cell with 5.8 fF, and rref carries the
* trip preamplifier as well, so rbl gets the difference as MIM.
xmatch_rbl rbl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, the difference at tt 105 C from a 100 MHz line impedance, with twelve reference cells on rref

* estimate the wire loads
cwire_rbl rbl vss 10f ; wire load estimate, 16 cell pitches of met2 plus the comparator run
cwire_rref rref vss 10f ; wire load estimate, as cwire_rbl

* decide at the end of the window
xdcmp rbl rref enable sample strobe leaky resolved vdda vdd vss gw_dcmp

.ends gw_replica
