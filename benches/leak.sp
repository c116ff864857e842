* Array hold leakage under reverse body bias

.include ../cells/gw_bitcol.spice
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

* hold one column of each checkerboard phase
* At nominal matching every even column of the array leaks as column 0 and every odd one as column 1,
* so the array's current is eight times this pair's. An instance with m=8 is not used, because ngspice
* ignored m on the extracted column's instance.
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b iso iso_b wen din0 sae dout0 vdda vdd vss vpw gw_bitcol
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b iso iso_b wen din1 sae dout1 vdda vdd vss vpw gw_bitcol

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

* load the outputs, 10 fF and a buffer input each
cdout0 dout0 0 12f
cdout1 dout1 0 12f

* hold one more cell like cell 0 of column 0, on a supply of its own
* Extraction renumbers the drawn column's devices, so the split into parts is read from this cell.
vprobe probe_vdda 0 {vdd}
xprobe probe_vdda probe_vdda low probe_q probe_qb probe_vdda vdd vss vpw gw_bitcell
.ic v(probe_q)={vdd} v(probe_qb)=0

* write a checkerboard
.ic v(xcol0.q0)={vdd} v(xcol1.q0)=0
.ic v(xcol0.qb0)=0 v(xcol1.qb0)={vdd}
.ic v(xcol0.q1)=0 v(xcol1.q1)={vdd}
.ic v(xcol0.qb1)={vdd} v(xcol1.qb1)=0
.ic v(xcol0.q2)={vdd} v(xcol1.q2)=0
.ic v(xcol0.qb2)=0 v(xcol1.qb2)={vdd}
.ic v(xcol0.q3)=0 v(xcol1.q3)={vdd}
.ic v(xcol0.qb3)={vdd} v(xcol1.qb3)=0
.ic v(xcol0.q4)={vdd} v(xcol1.q4)=0
.ic v(xcol0.qb4)=0 v(xcol1.qb4)={vdd}
.ic v(xcol0.q5)=0 v(xcol1.q5)={vdd}
.ic v(xcol0.qb5)={vdd} v(xcol1.qb5)=0
.ic v(xcol0.q6)={vdd} v(xcol1.q6)=0
.ic v(xcol0.qb6)=0 v(xcol1.qb6)={vdd}
.ic v(xcol0.q7)=0 v(xcol1.q7)={vdd}
.ic v(xcol0.qb7)={vdd} v(xcol1.qb7)=0
.ic v(xcol0.q8)={vdd} v(xcol1.q8)=0
.ic v(xcol0.qb8)=0 v(xcol1.qb8)={vdd}
.ic v(xcol0.q9)=0 v(xcol1.q9)={vdd}
.ic v(xcol0.qb9)={vdd} v(xcol1.qb9)=0
.ic v(xcol0.q10)={vdd} v(xcol1.q10)=0
.ic v(xcol0.qb10)=0 v(xcol1.qb10)={vdd}
.ic v(xcol0.q11)=0 v(xcol1.q11)={vdd}
.ic v(xcol0.qb11)={vdd} v(xcol1.qb11)=0
.ic v(xcol0.q12)={vdd} v(xcol1.q12)=0
.ic v(xcol0.qb12)=0 v(xcol1.qb12)={vdd}
.ic v(xcol0.q13)=0 v(xcol1.q13)={vdd}
.ic v(xcol0.qb13)={vdd} v(xcol1.qb13)=0
.ic v(xcol0.q14)={vdd} v(xcol1.q14)=0
.ic v(xcol0.qb14)=0 v(xcol1.qb14)={vdd}
.ic v(xcol0.q15)=0 v(xcol1.q15)={vdd}
.ic v(xcol0.qb15)={vdd} v(xcol1.qb15)=0

.control
set num_threads=1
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
* share of eight times I(vdda), and what remains is the periphery on the bitlines.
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
let pairs = 8
let leak_zero_na = -tran1.total_zero * pairs * 1e9
let leak_reverse_na = -total_reverse * pairs * 1e9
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
