* Well divider, 4-bit, res_high_po
.subckt gw_divider vref tap vpw c0 c1 c2 c3

* Every resistor sits over the isolated p-well, so its substrate terminal is vpw.

* top leg, 36 units from vref to tap
xtop1 vref top1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit R_u 25 kohm, every leg built from it so the heads cancel
xtop2 top1 top2 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop3 top2 top3 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop4 top3 top4 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop5 top4 top5 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop6 top5 top6 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop7 top6 top7 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop8 top7 top8 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop9 top8 top9 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop10 top9 top10 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop11 top10 top11 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop12 top11 top12 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop13 top12 top13 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop14 top13 top14 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop15 top14 top15 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop16 top15 top16 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop17 top16 top17 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop18 top17 top18 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop19 top18 top19 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop20 top19 top20 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop21 top20 top21 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop22 top21 top22 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop23 top22 top23 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop24 top23 top24 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop25 top24 top25 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop26 top25 top26 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop27 top26 top27 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop28 top27 top28 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop29 top28 top29 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop30 top29 top30 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop31 top30 top31 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop32 top31 top32 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop33 top32 top33 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop34 top33 top34 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop35 top34 top35 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtop36 top35 tap vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit

* fixed leg, 3 units less the trim
* The last unit is paralleled by five more, which takes 0.17 R_u (5.6 mV) off the leg.
* The loop pumps only from above, so this centres its band on the target.
xfixed1 tap fixed1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xfixed2 fixed1 fixed2 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xfixed3 fixed2 seg1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtrim1 fixed2 trim1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtrim2 trim1 trim2 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtrim3 trim2 trim3 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtrim4 trim3 trim4 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtrim5 trim4 seg1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit

* code segments of 1, 2, 4 and 8 units
xseg1_r1 seg1 seg2 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg2_r1 seg2 seg2_1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg2_r2 seg2_1 seg4 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg4_r1 seg4 seg4_1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg4_r2 seg4_1 seg4_2 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg4_r3 seg4_2 seg4_3 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg4_r4 seg4_3 seg8 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r1 seg8 seg8_1 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r2 seg8_1 seg8_2 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r3 seg8_2 seg8_3 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r4 seg8_3 seg8_4 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r5 seg8_4 seg8_5 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r6 seg8_5 seg8_6 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r7 seg8_6 seg8_7 vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xseg8_r8 seg8_7 vpw vpw sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit

* short the segments of zero bits
xshort0 seg1 short0 seg2 vpw sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 pd=160.6 as=23.2 ps=160.6 ; 125 ohm at ss -40 C with 1.3 V of drive and 0.47 V of body bias
xshort1 seg2 short1 seg4 vpw sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 pd=160.6 as=23.2 ps=160.6 ; as xshort0
xshort2 seg4 short2 seg8 vpw sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 pd=160.6 as=23.2 ps=160.6 ; as xshort0
xshort3 seg8 short3 vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 pd=160.6 as=23.2 ps=160.6 ; as xshort0

* invert the code bits
* The inverters run from vref, because the divider has no vdd pin; this also holds the switch drive at 1.2 V at every corner.
xinvp0 short0 c0 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; static, off with its gate at vdd above vref
xinvn0 short0 c0 vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; static, minimum
xinvp1 short1 c1 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; static, off with its gate at vdd above vref
xinvn1 short1 c1 vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; static, minimum
xinvp2 short2 c2 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; static, off with its gate at vdd above vref
xinvn2 short2 c2 vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; static, minimum
xinvp3 short3 c3 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; static, off with its gate at vdd above vref
xinvn3 short3 c3 vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; static, minimum

.ends gw_divider
