* Array hold leakage under reverse body bias

.include ../cells/gw_array.spice
.include dose_leak.spice
.include dose_leak_probe.spice

* Hold gmin well under the junction leakage, and solve with KLU because the
* default solver spends minutes ordering this matrix at the operating point.
.option gmin=1e-15 klu

* supply the array and its well
vsupply vdd 0 {vdd}
vsupplya vdda 0 {vdd}
vground vss 0 0
vwell well 0 0
rwell well vpw 10k

* hold the array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b iso iso_b wen din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 vdda vdd vss vpw gw_array

* drive the controls through driver resistance
* Keep iso high in hold so that the sense nodes are precharged with the bitlines.
* With iso low, a latched sense node puts an isolation PMOS across vdd, and it
* leaks about 10 nA a column into vdda at 105 C whatever the well bias.
vlow low 0 0
vhigh high 0 {vdd}
rword0 low wl0 200
rword1 low wl1 200
rword2 low wl2 200
rword3 low wl3 200
rword4 low wl4 200
rword5 low wl5 200
rword6 low wl6 200
rword7 low wl7 200
rword8 low wl8 200
rword9 low wl9 200
rword10 low wl10 200
rword11 low wl11 200
rword12 low wl12 200
rword13 low wl13 200
rword14 low wl14 200
rword15 low wl15 200
rpre low pre_b 200
riso high iso 200
riso_b low iso_b 200
rwen low wen 200
rsae low sae 200
rdin0 low din0 200
rdin1 low din1 200
rdin2 low din2 200
rdin3 low din3 200
rdin4 low din4 200
rdin5 low din5 200
rdin6 low din6 200
rdin7 low din7 200
rdin8 low din8 200
rdin9 low din9 200
rdin10 low din10 200
rdin11 low din11 200
rdin12 low din12 200
rdin13 low din13 200
rdin14 low din14 200
rdin15 low din15 200

* load the outputs, 10 fF and a buffer input each
cdout0 dout0 0 12f
cdout1 dout1 0 12f
cdout2 dout2 0 12f
cdout3 dout3 0 12f
cdout4 dout4 0 12f
cdout5 dout5 0 12f
cdout6 dout6 0 12f
cdout7 dout7 0 12f
cdout8 dout8 0 12f
cdout9 dout9 0 12f
cdout10 dout10 0 12f
cdout11 dout11 0 12f
cdout12 dout12 0 12f
cdout13 dout13 0 12f
cdout14 dout14 0 12f
cdout15 dout15 0 12f

* hold one more cell like cell 0 of column 0, on a supply of its own
* Extraction renumbers the drawn column's devices, so the split into parts is read from this cell.
vprobe probe_vdda 0 {vdd}
xprobe probe_vdda probe_vdda low probe_q probe_qb probe_vdda vdd vss vpw gw_bitcell
.ic v(probe_q)={vdd} v(probe_qb)=0

* write a checkerboard
.ic v(xarray.xcol0.q0)={vdd} v(xarray.xcol1.q0)=0 v(xarray.xcol2.q0)={vdd} v(xarray.xcol3.q0)=0 v(xarray.xcol4.q0)={vdd} v(xarray.xcol5.q0)=0 v(xarray.xcol6.q0)={vdd} v(xarray.xcol7.q0)=0
+ v(xarray.xcol8.q0)={vdd} v(xarray.xcol9.q0)=0 v(xarray.xcol10.q0)={vdd} v(xarray.xcol11.q0)=0 v(xarray.xcol12.q0)={vdd} v(xarray.xcol13.q0)=0 v(xarray.xcol14.q0)={vdd} v(xarray.xcol15.q0)=0
.ic v(xarray.xcol0.qb0)=0 v(xarray.xcol1.qb0)={vdd} v(xarray.xcol2.qb0)=0 v(xarray.xcol3.qb0)={vdd} v(xarray.xcol4.qb0)=0 v(xarray.xcol5.qb0)={vdd} v(xarray.xcol6.qb0)=0 v(xarray.xcol7.qb0)={vdd}
+ v(xarray.xcol8.qb0)=0 v(xarray.xcol9.qb0)={vdd} v(xarray.xcol10.qb0)=0 v(xarray.xcol11.qb0)={vdd} v(xarray.xcol12.qb0)=0 v(xarray.xcol13.qb0)={vdd} v(xarray.xcol14.qb0)=0 v(xarray.xcol15.qb0)={vdd}
.ic v(xarray.xcol0.q1)=0 v(xarray.xcol1.q1)={vdd} v(xarray.xcol2.q1)=0 v(xarray.xcol3.q1)={vdd} v(xarray.xcol4.q1)=0 v(xarray.xcol5.q1)={vdd} v(xarray.xcol6.q1)=0 v(xarray.xcol7.q1)={vdd}
+ v(xarray.xcol8.q1)=0 v(xarray.xcol9.q1)={vdd} v(xarray.xcol10.q1)=0 v(xarray.xcol11.q1)={vdd} v(xarray.xcol12.q1)=0 v(xarray.xcol13.q1)={vdd} v(xarray.xcol14.q1)=0 v(xarray.xcol15.q1)={vdd}
.ic v(xarray.xcol0.qb1)={vdd} v(xarray.xcol1.qb1)=0 v(xarray.xcol2.qb1)={vdd} v(xarray.xcol3.qb1)=0 v(xarray.xcol4.qb1)={vdd} v(xarray.xcol5.qb1)=0 v(xarray.xcol6.qb1)={vdd} v(xarray.xcol7.qb1)=0
+ v(xarray.xcol8.qb1)={vdd} v(xarray.xcol9.qb1)=0 v(xarray.xcol10.qb1)={vdd} v(xarray.xcol11.qb1)=0 v(xarray.xcol12.qb1)={vdd} v(xarray.xcol13.qb1)=0 v(xarray.xcol14.qb1)={vdd} v(xarray.xcol15.qb1)=0
.ic v(xarray.xcol0.q2)={vdd} v(xarray.xcol1.q2)=0 v(xarray.xcol2.q2)={vdd} v(xarray.xcol3.q2)=0 v(xarray.xcol4.q2)={vdd} v(xarray.xcol5.q2)=0 v(xarray.xcol6.q2)={vdd} v(xarray.xcol7.q2)=0
+ v(xarray.xcol8.q2)={vdd} v(xarray.xcol9.q2)=0 v(xarray.xcol10.q2)={vdd} v(xarray.xcol11.q2)=0 v(xarray.xcol12.q2)={vdd} v(xarray.xcol13.q2)=0 v(xarray.xcol14.q2)={vdd} v(xarray.xcol15.q2)=0
.ic v(xarray.xcol0.qb2)=0 v(xarray.xcol1.qb2)={vdd} v(xarray.xcol2.qb2)=0 v(xarray.xcol3.qb2)={vdd} v(xarray.xcol4.qb2)=0 v(xarray.xcol5.qb2)={vdd} v(xarray.xcol6.qb2)=0 v(xarray.xcol7.qb2)={vdd}
+ v(xarray.xcol8.qb2)=0 v(xarray.xcol9.qb2)={vdd} v(xarray.xcol10.qb2)=0 v(xarray.xcol11.qb2)={vdd} v(xarray.xcol12.qb2)=0 v(xarray.xcol13.qb2)={vdd} v(xarray.xcol14.qb2)=0 v(xarray.xcol15.qb2)={vdd}
.ic v(xarray.xcol0.q3)=0 v(xarray.xcol1.q3)={vdd} v(xarray.xcol2.q3)=0 v(xarray.xcol3.q3)={vdd} v(xarray.xcol4.q3)=0 v(xarray.xcol5.q3)={vdd} v(xarray.xcol6.q3)=0 v(xarray.xcol7.q3)={vdd}
+ v(xarray.xcol8.q3)=0 v(xarray.xcol9.q3)={vdd} v(xarray.xcol10.q3)=0 v(xarray.xcol11.q3)={vdd} v(xarray.xcol12.q3)=0 v(xarray.xcol13.q3)={vdd} v(xarray.xcol14.q3)=0 v(xarray.xcol15.q3)={vdd}
.ic v(xarray.xcol0.qb3)={vdd} v(xarray.xcol1.qb3)=0 v(xarray.xcol2.qb3)={vdd} v(xarray.xcol3.qb3)=0 v(xarray.xcol4.qb3)={vdd} v(xarray.xcol5.qb3)=0 v(xarray.xcol6.qb3)={vdd} v(xarray.xcol7.qb3)=0
+ v(xarray.xcol8.qb3)={vdd} v(xarray.xcol9.qb3)=0 v(xarray.xcol10.qb3)={vdd} v(xarray.xcol11.qb3)=0 v(xarray.xcol12.qb3)={vdd} v(xarray.xcol13.qb3)=0 v(xarray.xcol14.qb3)={vdd} v(xarray.xcol15.qb3)=0
.ic v(xarray.xcol0.q4)={vdd} v(xarray.xcol1.q4)=0 v(xarray.xcol2.q4)={vdd} v(xarray.xcol3.q4)=0 v(xarray.xcol4.q4)={vdd} v(xarray.xcol5.q4)=0 v(xarray.xcol6.q4)={vdd} v(xarray.xcol7.q4)=0
+ v(xarray.xcol8.q4)={vdd} v(xarray.xcol9.q4)=0 v(xarray.xcol10.q4)={vdd} v(xarray.xcol11.q4)=0 v(xarray.xcol12.q4)={vdd} v(xarray.xcol13.q4)=0 v(xarray.xcol14.q4)={vdd} v(xarray.xcol15.q4)=0
.ic v(xarray.xcol0.qb4)=0 v(xarray.xcol1.qb4)={vdd} v(xarray.xcol2.qb4)=0 v(xarray.xcol3.qb4)={vdd} v(xarray.xcol4.qb4)=0 v(xarray.xcol5.qb4)={vdd} v(xarray.xcol6.qb4)=0 v(xarray.xcol7.qb4)={vdd}
+ v(xarray.xcol8.qb4)=0 v(xarray.xcol9.qb4)={vdd} v(xarray.xcol10.qb4)=0 v(xarray.xcol11.qb4)={vdd} v(xarray.xcol12.qb4)=0 v(xarray.xcol13.qb4)={vdd} v(xarray.xcol14.qb4)=0 v(xarray.xcol15.qb4)={vdd}
.ic v(xarray.xcol0.q5)=0 v(xarray.xcol1.q5)={vdd} v(xarray.xcol2.q5)=0 v(xarray.xcol3.q5)={vdd} v(xarray.xcol4.q5)=0 v(xarray.xcol5.q5)={vdd} v(xarray.xcol6.q5)=0 v(xarray.xcol7.q5)={vdd}
+ v(xarray.xcol8.q5)=0 v(xarray.xcol9.q5)={vdd} v(xarray.xcol10.q5)=0 v(xarray.xcol11.q5)={vdd} v(xarray.xcol12.q5)=0 v(xarray.xcol13.q5)={vdd} v(xarray.xcol14.q5)=0 v(xarray.xcol15.q5)={vdd}
.ic v(xarray.xcol0.qb5)={vdd} v(xarray.xcol1.qb5)=0 v(xarray.xcol2.qb5)={vdd} v(xarray.xcol3.qb5)=0 v(xarray.xcol4.qb5)={vdd} v(xarray.xcol5.qb5)=0 v(xarray.xcol6.qb5)={vdd} v(xarray.xcol7.qb5)=0
+ v(xarray.xcol8.qb5)={vdd} v(xarray.xcol9.qb5)=0 v(xarray.xcol10.qb5)={vdd} v(xarray.xcol11.qb5)=0 v(xarray.xcol12.qb5)={vdd} v(xarray.xcol13.qb5)=0 v(xarray.xcol14.qb5)={vdd} v(xarray.xcol15.qb5)=0
.ic v(xarray.xcol0.q6)={vdd} v(xarray.xcol1.q6)=0 v(xarray.xcol2.q6)={vdd} v(xarray.xcol3.q6)=0 v(xarray.xcol4.q6)={vdd} v(xarray.xcol5.q6)=0 v(xarray.xcol6.q6)={vdd} v(xarray.xcol7.q6)=0
+ v(xarray.xcol8.q6)={vdd} v(xarray.xcol9.q6)=0 v(xarray.xcol10.q6)={vdd} v(xarray.xcol11.q6)=0 v(xarray.xcol12.q6)={vdd} v(xarray.xcol13.q6)=0 v(xarray.xcol14.q6)={vdd} v(xarray.xcol15.q6)=0
.ic v(xarray.xcol0.qb6)=0 v(xarray.xcol1.qb6)={vdd} v(xarray.xcol2.qb6)=0 v(xarray.xcol3.qb6)={vdd} v(xarray.xcol4.qb6)=0 v(xarray.xcol5.qb6)={vdd} v(xarray.xcol6.qb6)=0 v(xarray.xcol7.qb6)={vdd}
+ v(xarray.xcol8.qb6)=0 v(xarray.xcol9.qb6)={vdd} v(xarray.xcol10.qb6)=0 v(xarray.xcol11.qb6)={vdd} v(xarray.xcol12.qb6)=0 v(xarray.xcol13.qb6)={vdd} v(xarray.xcol14.qb6)=0 v(xarray.xcol15.qb6)={vdd}
.ic v(xarray.xcol0.q7)=0 v(xarray.xcol1.q7)={vdd} v(xarray.xcol2.q7)=0 v(xarray.xcol3.q7)={vdd} v(xarray.xcol4.q7)=0 v(xarray.xcol5.q7)={vdd} v(xarray.xcol6.q7)=0 v(xarray.xcol7.q7)={vdd}
+ v(xarray.xcol8.q7)=0 v(xarray.xcol9.q7)={vdd} v(xarray.xcol10.q7)=0 v(xarray.xcol11.q7)={vdd} v(xarray.xcol12.q7)=0 v(xarray.xcol13.q7)={vdd} v(xarray.xcol14.q7)=0 v(xarray.xcol15.q7)={vdd}
.ic v(xarray.xcol0.qb7)={vdd} v(xarray.xcol1.qb7)=0 v(xarray.xcol2.qb7)={vdd} v(xarray.xcol3.qb7)=0 v(xarray.xcol4.qb7)={vdd} v(xarray.xcol5.qb7)=0 v(xarray.xcol6.qb7)={vdd} v(xarray.xcol7.qb7)=0
+ v(xarray.xcol8.qb7)={vdd} v(xarray.xcol9.qb7)=0 v(xarray.xcol10.qb7)={vdd} v(xarray.xcol11.qb7)=0 v(xarray.xcol12.qb7)={vdd} v(xarray.xcol13.qb7)=0 v(xarray.xcol14.qb7)={vdd} v(xarray.xcol15.qb7)=0
.ic v(xarray.xcol0.q8)={vdd} v(xarray.xcol1.q8)=0 v(xarray.xcol2.q8)={vdd} v(xarray.xcol3.q8)=0 v(xarray.xcol4.q8)={vdd} v(xarray.xcol5.q8)=0 v(xarray.xcol6.q8)={vdd} v(xarray.xcol7.q8)=0
+ v(xarray.xcol8.q8)={vdd} v(xarray.xcol9.q8)=0 v(xarray.xcol10.q8)={vdd} v(xarray.xcol11.q8)=0 v(xarray.xcol12.q8)={vdd} v(xarray.xcol13.q8)=0 v(xarray.xcol14.q8)={vdd} v(xarray.xcol15.q8)=0
.ic v(xarray.xcol0.qb8)=0 v(xarray.xcol1.qb8)={vdd} v(xarray.xcol2.qb8)=0 v(xarray.xcol3.qb8)={vdd} v(xarray.xcol4.qb8)=0 v(xarray.xcol5.qb8)={vdd} v(xarray.xcol6.qb8)=0 v(xarray.xcol7.qb8)={vdd}
+ v(xarray.xcol8.qb8)=0 v(xarray.xcol9.qb8)={vdd} v(xarray.xcol10.qb8)=0 v(xarray.xcol11.qb8)={vdd} v(xarray.xcol12.qb8)=0 v(xarray.xcol13.qb8)={vdd} v(xarray.xcol14.qb8)=0 v(xarray.xcol15.qb8)={vdd}
.ic v(xarray.xcol0.q9)=0 v(xarray.xcol1.q9)={vdd} v(xarray.xcol2.q9)=0 v(xarray.xcol3.q9)={vdd} v(xarray.xcol4.q9)=0 v(xarray.xcol5.q9)={vdd} v(xarray.xcol6.q9)=0 v(xarray.xcol7.q9)={vdd}
+ v(xarray.xcol8.q9)=0 v(xarray.xcol9.q9)={vdd} v(xarray.xcol10.q9)=0 v(xarray.xcol11.q9)={vdd} v(xarray.xcol12.q9)=0 v(xarray.xcol13.q9)={vdd} v(xarray.xcol14.q9)=0 v(xarray.xcol15.q9)={vdd}
.ic v(xarray.xcol0.qb9)={vdd} v(xarray.xcol1.qb9)=0 v(xarray.xcol2.qb9)={vdd} v(xarray.xcol3.qb9)=0 v(xarray.xcol4.qb9)={vdd} v(xarray.xcol5.qb9)=0 v(xarray.xcol6.qb9)={vdd} v(xarray.xcol7.qb9)=0
+ v(xarray.xcol8.qb9)={vdd} v(xarray.xcol9.qb9)=0 v(xarray.xcol10.qb9)={vdd} v(xarray.xcol11.qb9)=0 v(xarray.xcol12.qb9)={vdd} v(xarray.xcol13.qb9)=0 v(xarray.xcol14.qb9)={vdd} v(xarray.xcol15.qb9)=0
.ic v(xarray.xcol0.q10)={vdd} v(xarray.xcol1.q10)=0 v(xarray.xcol2.q10)={vdd} v(xarray.xcol3.q10)=0 v(xarray.xcol4.q10)={vdd} v(xarray.xcol5.q10)=0 v(xarray.xcol6.q10)={vdd} v(xarray.xcol7.q10)=0
+ v(xarray.xcol8.q10)={vdd} v(xarray.xcol9.q10)=0 v(xarray.xcol10.q10)={vdd} v(xarray.xcol11.q10)=0 v(xarray.xcol12.q10)={vdd} v(xarray.xcol13.q10)=0 v(xarray.xcol14.q10)={vdd} v(xarray.xcol15.q10)=0
.ic v(xarray.xcol0.qb10)=0 v(xarray.xcol1.qb10)={vdd} v(xarray.xcol2.qb10)=0 v(xarray.xcol3.qb10)={vdd} v(xarray.xcol4.qb10)=0 v(xarray.xcol5.qb10)={vdd} v(xarray.xcol6.qb10)=0 v(xarray.xcol7.qb10)={vdd}
+ v(xarray.xcol8.qb10)=0 v(xarray.xcol9.qb10)={vdd} v(xarray.xcol10.qb10)=0 v(xarray.xcol11.qb10)={vdd} v(xarray.xcol12.qb10)=0 v(xarray.xcol13.qb10)={vdd} v(xarray.xcol14.qb10)=0 v(xarray.xcol15.qb10)={vdd}
.ic v(xarray.xcol0.q11)=0 v(xarray.xcol1.q11)={vdd} v(xarray.xcol2.q11)=0 v(xarray.xcol3.q11)={vdd} v(xarray.xcol4.q11)=0 v(xarray.xcol5.q11)={vdd} v(xarray.xcol6.q11)=0 v(xarray.xcol7.q11)={vdd}
+ v(xarray.xcol8.q11)=0 v(xarray.xcol9.q11)={vdd} v(xarray.xcol10.q11)=0 v(xarray.xcol11.q11)={vdd} v(xarray.xcol12.q11)=0 v(xarray.xcol13.q11)={vdd} v(xarray.xcol14.q11)=0 v(xarray.xcol15.q11)={vdd}
.ic v(xarray.xcol0.qb11)={vdd} v(xarray.xcol1.qb11)=0 v(xarray.xcol2.qb11)={vdd} v(xarray.xcol3.qb11)=0 v(xarray.xcol4.qb11)={vdd} v(xarray.xcol5.qb11)=0 v(xarray.xcol6.qb11)={vdd} v(xarray.xcol7.qb11)=0
+ v(xarray.xcol8.qb11)={vdd} v(xarray.xcol9.qb11)=0 v(xarray.xcol10.qb11)={vdd} v(xarray.xcol11.qb11)=0 v(xarray.xcol12.qb11)={vdd} v(xarray.xcol13.qb11)=0 v(xarray.xcol14.qb11)={vdd} v(xarray.xcol15.qb11)=0
.ic v(xarray.xcol0.q12)={vdd} v(xarray.xcol1.q12)=0 v(xarray.xcol2.q12)={vdd} v(xarray.xcol3.q12)=0 v(xarray.xcol4.q12)={vdd} v(xarray.xcol5.q12)=0 v(xarray.xcol6.q12)={vdd} v(xarray.xcol7.q12)=0
+ v(xarray.xcol8.q12)={vdd} v(xarray.xcol9.q12)=0 v(xarray.xcol10.q12)={vdd} v(xarray.xcol11.q12)=0 v(xarray.xcol12.q12)={vdd} v(xarray.xcol13.q12)=0 v(xarray.xcol14.q12)={vdd} v(xarray.xcol15.q12)=0
.ic v(xarray.xcol0.qb12)=0 v(xarray.xcol1.qb12)={vdd} v(xarray.xcol2.qb12)=0 v(xarray.xcol3.qb12)={vdd} v(xarray.xcol4.qb12)=0 v(xarray.xcol5.qb12)={vdd} v(xarray.xcol6.qb12)=0 v(xarray.xcol7.qb12)={vdd}
+ v(xarray.xcol8.qb12)=0 v(xarray.xcol9.qb12)={vdd} v(xarray.xcol10.qb12)=0 v(xarray.xcol11.qb12)={vdd} v(xarray.xcol12.qb12)=0 v(xarray.xcol13.qb12)={vdd} v(xarray.xcol14.qb12)=0 v(xarray.xcol15.qb12)={vdd}
.ic v(xarray.xcol0.q13)=0 v(xarray.xcol1.q13)={vdd} v(xarray.xcol2.q13)=0 v(xarray.xcol3.q13)={vdd} v(xarray.xcol4.q13)=0 v(xarray.xcol5.q13)={vdd} v(xarray.xcol6.q13)=0 v(xarray.xcol7.q13)={vdd}
+ v(xarray.xcol8.q13)=0 v(xarray.xcol9.q13)={vdd} v(xarray.xcol10.q13)=0 v(xarray.xcol11.q13)={vdd} v(xarray.xcol12.q13)=0 v(xarray.xcol13.q13)={vdd} v(xarray.xcol14.q13)=0 v(xarray.xcol15.q13)={vdd}
.ic v(xarray.xcol0.qb13)={vdd} v(xarray.xcol1.qb13)=0 v(xarray.xcol2.qb13)={vdd} v(xarray.xcol3.qb13)=0 v(xarray.xcol4.qb13)={vdd} v(xarray.xcol5.qb13)=0 v(xarray.xcol6.qb13)={vdd} v(xarray.xcol7.qb13)=0
+ v(xarray.xcol8.qb13)={vdd} v(xarray.xcol9.qb13)=0 v(xarray.xcol10.qb13)={vdd} v(xarray.xcol11.qb13)=0 v(xarray.xcol12.qb13)={vdd} v(xarray.xcol13.qb13)=0 v(xarray.xcol14.qb13)={vdd} v(xarray.xcol15.qb13)=0
.ic v(xarray.xcol0.q14)={vdd} v(xarray.xcol1.q14)=0 v(xarray.xcol2.q14)={vdd} v(xarray.xcol3.q14)=0 v(xarray.xcol4.q14)={vdd} v(xarray.xcol5.q14)=0 v(xarray.xcol6.q14)={vdd} v(xarray.xcol7.q14)=0
+ v(xarray.xcol8.q14)={vdd} v(xarray.xcol9.q14)=0 v(xarray.xcol10.q14)={vdd} v(xarray.xcol11.q14)=0 v(xarray.xcol12.q14)={vdd} v(xarray.xcol13.q14)=0 v(xarray.xcol14.q14)={vdd} v(xarray.xcol15.q14)=0
.ic v(xarray.xcol0.qb14)=0 v(xarray.xcol1.qb14)={vdd} v(xarray.xcol2.qb14)=0 v(xarray.xcol3.qb14)={vdd} v(xarray.xcol4.qb14)=0 v(xarray.xcol5.qb14)={vdd} v(xarray.xcol6.qb14)=0 v(xarray.xcol7.qb14)={vdd}
+ v(xarray.xcol8.qb14)=0 v(xarray.xcol9.qb14)={vdd} v(xarray.xcol10.qb14)=0 v(xarray.xcol11.qb14)={vdd} v(xarray.xcol12.qb14)=0 v(xarray.xcol13.qb14)={vdd} v(xarray.xcol14.qb14)=0 v(xarray.xcol15.qb14)={vdd}
.ic v(xarray.xcol0.q15)=0 v(xarray.xcol1.q15)={vdd} v(xarray.xcol2.q15)=0 v(xarray.xcol3.q15)={vdd} v(xarray.xcol4.q15)=0 v(xarray.xcol5.q15)={vdd} v(xarray.xcol6.q15)=0 v(xarray.xcol7.q15)={vdd}
+ v(xarray.xcol8.q15)=0 v(xarray.xcol9.q15)={vdd} v(xarray.xcol10.q15)=0 v(xarray.xcol11.q15)={vdd} v(xarray.xcol12.q15)=0 v(xarray.xcol13.q15)={vdd} v(xarray.xcol14.q15)=0 v(xarray.xcol15.q15)={vdd}
.ic v(xarray.xcol0.qb15)={vdd} v(xarray.xcol1.qb15)=0 v(xarray.xcol2.qb15)={vdd} v(xarray.xcol3.qb15)=0 v(xarray.xcol4.qb15)={vdd} v(xarray.xcol5.qb15)=0 v(xarray.xcol6.qb15)={vdd} v(xarray.xcol7.qb15)=0
+ v(xarray.xcol8.qb15)={vdd} v(xarray.xcol9.qb15)=0 v(xarray.xcol10.qb15)={vdd} v(xarray.xcol11.qb15)=0 v(xarray.xcol12.qb15)={vdd} v(xarray.xcol13.qb15)=0 v(xarray.xcol14.qb15)={vdd} v(xarray.xcol15.qb15)=0

.control
save i(vsupplya)
save @m.xprobe.xpd0.msky130_fd_pr__nfet_01v8[id]
save @m.xedge_probe_c0_r0_pd0.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe.xax1.msky130_fd_pr__nfet_01v8[id]
save @m.xedge_probe_c0_r0_ax1.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe.xpd0.msky130_fd_pr__nfet_01v8[ibd]
save @m.xprobe.xax0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xprobe.xax0.msky130_fd_pr__nfet_01v8[ibd]
save @m.xprobe.xax1.msky130_fd_pr__nfet_01v8[ibd]
save @m.xprobe.xpu1.msky130_fd_pr__pfet_01v8[id]

* Split each hold current into parts from the probe cell, which holds a 1 as cell 0 of column 0 does.
* Every cell of a checkerboard leaks alike, so 256 times its parts is the cell
* share of I(vdda), and what remains is the periphery on the bitlines.
* channel: off pull-down and access channels
* edge: their dose edge devices
* junction: n+ diffusions at a high node, which do not follow the well
* pull-up: off PMOS from vdda

* hold at zero bias
tran 20p 6n
let channel = abs(@m.xprobe.xpd0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xprobe.xax1.msky130_fd_pr__nfet_01v8[id])
let edge = abs(@m.xedge_probe_c0_r0_pd0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xedge_probe_c0_r0_ax1.msky130_fd_pr__nfet_01v8[id])
let junction = abs(@m.xprobe.xpd0.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xprobe.xax0.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xprobe.xax0.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xprobe.xax1.msky130_fd_pr__nfet_01v8[ibd])
let pullup = abs(@m.xprobe.xpu1.msky130_fd_pr__pfet_01v8[id])
meas tran total_zero avg i(vsupplya) from=3n to=6n
meas tran channel_zero avg channel from=3n to=6n
meas tran edge_zero avg edge from=3n to=6n
meas tran junction_zero avg junction from=3n to=6n
meas tran pullup_zero avg pullup from=3n to=6n

* hold at the -0.6 V code
alter vwell dc=-0.6
tran 20p 6n
let channel = abs(@m.xprobe.xpd0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xprobe.xax1.msky130_fd_pr__nfet_01v8[id])
let edge = abs(@m.xedge_probe_c0_r0_pd0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xedge_probe_c0_r0_ax1.msky130_fd_pr__nfet_01v8[id])
let junction = abs(@m.xprobe.xpd0.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xprobe.xax0.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xprobe.xax0.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xprobe.xax1.msky130_fd_pr__nfet_01v8[ibd])
let pullup = abs(@m.xprobe.xpu1.msky130_fd_pr__pfet_01v8[id])
meas tran total_reverse avg i(vsupplya) from=3n to=6n
meas tran channel_reverse avg channel from=3n to=6n
meas tran edge_reverse avg edge from=3n to=6n
meas tran junction_reverse avg junction from=3n to=6n
meas tran pullup_reverse avg pullup from=3n to=6n

* report the parts in nA
let ratio = total_reverse / tran1.total_zero
let scale = 256e9
let leak_zero_na = -tran1.total_zero * 1e9
let leak_reverse_na = -total_reverse * 1e9
let channel_zero_na = tran1.channel_zero * scale
let channel_reverse_na = channel_reverse * scale
let edge_zero_na = tran1.edge_zero * scale
let edge_reverse_na = edge_reverse * scale
let junction_zero_na = tran1.junction_zero * scale
let junction_reverse_na = junction_reverse * scale
let pullup_zero_na = tran1.pullup_zero * scale
let pullup_reverse_na = pullup_reverse * scale
let periphery_zero_na = leak_zero_na - channel_zero_na - edge_zero_na - junction_zero_na - pullup_zero_na
let periphery_reverse_na = leak_reverse_na - channel_reverse_na - edge_reverse_na - junction_reverse_na - pullup_reverse_na
* fail if the overlay missed the cells or the parts exceed the total
* The edge check is relative, because cold leakage sits near the simulator's floor. An edge device
* of a fifth of the width leaks above half its channel's current once its threshold is lowered at all.
if tran1.edge_zero lt 0.5 * tran1.channel_zero
  echo "Error: the dose edge devices carry less than half the channel current"
end
if periphery_zero_na lt -0.01 * leak_zero_na or periphery_reverse_na lt -0.01 * leak_reverse_na
  echo "Error: the cell parts exceed the measured I(vdda)"
end

echo "leak_zero_na = $&leak_zero_na"
echo "leak_reverse_na = $&leak_reverse_na"
echo "channel_zero_na = $&channel_zero_na"
echo "channel_reverse_na = $&channel_reverse_na"
echo "edge_zero_na = $&edge_zero_na"
echo "edge_reverse_na = $&edge_reverse_na"
echo "junction_zero_na = $&junction_zero_na"
echo "junction_reverse_na = $&junction_reverse_na"
echo "pullup_zero_na = $&pullup_zero_na"
echo "pullup_reverse_na = $&pullup_reverse_na"
echo "periphery_zero_na = $&periphery_zero_na"
echo "periphery_reverse_na = $&periphery_reverse_na"
echo "ratio = $&ratio"
rusage totalcputime
.endc
