* Bitline periphery leakage of one column in hold

.include ../cells/gw_bitcol.spice
.include dose_colread.spice
.option gmin=1e-15 klu

* supply the column and its well
vground vss 0 0
vsupply vdd vss {vdd}
vsupplya vdda vss {vdd}
vwell well vss 0
rwell well vpw 10k

* hold the column as the leak bench holds the array
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b iso iso_b wen din sae dout vdda vdd vss vpw gw_bitcol
vlow low vss 0
vhigh high vss {vdd}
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
rdin low din 200
cdout dout vss 12f

* write a checkerboard
.ic v(xcol.q0)=1.6 v(xcol.q1)=0 v(xcol.q2)=1.6 v(xcol.q3)=0 v(xcol.q4)=1.6 v(xcol.q5)=0 v(xcol.q6)=1.6 v(xcol.q7)=0
.ic v(xcol.q8)=1.6 v(xcol.q9)=0 v(xcol.q10)=1.6 v(xcol.q11)=0 v(xcol.q12)=1.6 v(xcol.q13)=0 v(xcol.q14)=1.6 v(xcol.q15)=0
.ic v(xcol.qb0)=0 v(xcol.qb1)=1.6 v(xcol.qb2)=0 v(xcol.qb3)=1.6 v(xcol.qb4)=0 v(xcol.qb5)=1.6 v(xcol.qb6)=0 v(xcol.qb7)=1.6
.ic v(xcol.qb8)=0 v(xcol.qb9)=1.6 v(xcol.qb10)=0 v(xcol.qb11)=1.6 v(xcol.qb12)=0 v(xcol.qb13)=1.6 v(xcol.qb14)=0 v(xcol.qb15)=1.6

.control
set num_threads=1
save i(vsupplya) v(xcol.xsa.tail)
save @m.xcol.xiso.xn0.msky130_fd_pr__nfet_01v8[ibd] @m.xcol.xiso.xn0.msky130_fd_pr__nfet_01v8[ibs] @m.xcol.xiso.xn1.msky130_fd_pr__nfet_01v8[ibd] @m.xcol.xiso.xn1.msky130_fd_pr__nfet_01v8[ibs]
save @m.xcol.xsa.xn0.msky130_fd_pr__nfet_01v8[id]
save @m.xcol.xsa.xn0.msky130_fd_pr__nfet_01v8[ibd]
save @m.xcol.xsa.xn1.msky130_fd_pr__nfet_01v8[id]
save @m.xcol.xsa.xn1.msky130_fd_pr__nfet_01v8[ibd]
save @m.xcol.xsa.xtail.msky130_fd_pr__nfet_01v8[id]
save @m.xcol.xsa.xtail.msky130_fd_pr__nfet_01v8[ibd]
save @m.xcol.xwdrv.xen0.msky130_fd_pr__nfet_01v8[id]
save @m.xcol.xwdrv.xen0.msky130_fd_pr__nfet_01v8[ibd]
save @m.xcol.xwdrv.xen1.msky130_fd_pr__nfet_01v8[id]
save @m.xcol.xwdrv.xen1.msky130_fd_pr__nfet_01v8[ibd]

* Split the bitline current into the isolation and sense drains, the sense pair into the tail, the tail
* channel, and the write-enable drains and channels. Device currents need the schematic
* column (--schematic), because extraction renumbers the devices.

* hold with the well at 0 V
alter vwell dc=0
tran 20p 6n
let sense_drain = -@m.xcol.xsa.xn0.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xsa.xn1.msky130_fd_pr__nfet_01v8[ibd]
let sense_tail = @m.xcol.xsa.xn0.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xsa.xn1.msky130_fd_pr__nfet_01v8[id]
let tail_channel = @m.xcol.xsa.xtail.msky130_fd_pr__nfet_01v8[id]
let write_drain = -@m.xcol.xwdrv.xen0.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xwdrv.xen1.msky130_fd_pr__nfet_01v8[ibd]
let write_channel = @m.xcol.xwdrv.xen0.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xwdrv.xen1.msky130_fd_pr__nfet_01v8[id]
let isolation_drain = -@m.xcol.xiso.xn0.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xiso.xn0.msky130_fd_pr__nfet_01v8[ibs] - @m.xcol.xiso.xn1.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xiso.xn1.msky130_fd_pr__nfet_01v8[ibs]
let column = -i(vsupplya)
meas tran column_zero avg column from=3n to=6n
meas tran isolation_drain_zero avg isolation_drain from=3n to=6n
meas tran sense_drain_zero avg sense_drain from=3n to=6n
meas tran sense_tail_zero avg sense_tail from=3n to=6n
meas tran tail_channel_zero avg tail_channel from=3n to=6n
meas tran write_drain_zero avg write_drain from=3n to=6n
meas tran write_channel_zero avg write_channel from=3n to=6n
meas tran tail_zero_v avg v(xcol.xsa.tail) from=3n to=6n

* hold with the well at -0.6 V
alter vwell dc=-0.6
tran 20p 6n
let sense_drain = -@m.xcol.xsa.xn0.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xsa.xn1.msky130_fd_pr__nfet_01v8[ibd]
let sense_tail = @m.xcol.xsa.xn0.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xsa.xn1.msky130_fd_pr__nfet_01v8[id]
let tail_channel = @m.xcol.xsa.xtail.msky130_fd_pr__nfet_01v8[id]
let write_drain = -@m.xcol.xwdrv.xen0.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xwdrv.xen1.msky130_fd_pr__nfet_01v8[ibd]
let write_channel = @m.xcol.xwdrv.xen0.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xwdrv.xen1.msky130_fd_pr__nfet_01v8[id]
let isolation_drain = -@m.xcol.xiso.xn0.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xiso.xn0.msky130_fd_pr__nfet_01v8[ibs] - @m.xcol.xiso.xn1.msky130_fd_pr__nfet_01v8[ibd] - @m.xcol.xiso.xn1.msky130_fd_pr__nfet_01v8[ibs]
let column = -i(vsupplya)
meas tran column_reverse avg column from=3n to=6n
meas tran isolation_drain_reverse avg isolation_drain from=3n to=6n
meas tran sense_drain_reverse avg sense_drain from=3n to=6n
meas tran sense_tail_reverse avg sense_tail from=3n to=6n
meas tran tail_channel_reverse avg tail_channel from=3n to=6n
meas tran write_drain_reverse avg write_drain from=3n to=6n
meas tran write_channel_reverse avg write_channel from=3n to=6n
meas tran tail_reverse_v avg v(xcol.xsa.tail) from=3n to=6n

* report the parts in pA
let column_zero_pa = tran1.column_zero * 1e12
echo "column_zero_pa = $&column_zero_pa"
let isolation_drain_zero_pa = tran1.isolation_drain_zero * 1e12
echo "isolation_drain_zero_pa = $&isolation_drain_zero_pa"
let sense_drain_zero_pa = tran1.sense_drain_zero * 1e12
echo "sense_drain_zero_pa = $&sense_drain_zero_pa"
let sense_tail_zero_pa = tran1.sense_tail_zero * 1e12
echo "sense_tail_zero_pa = $&sense_tail_zero_pa"
let tail_channel_zero_pa = tran1.tail_channel_zero * 1e12
echo "tail_channel_zero_pa = $&tail_channel_zero_pa"
let write_drain_zero_pa = tran1.write_drain_zero * 1e12
echo "write_drain_zero_pa = $&write_drain_zero_pa"
let write_channel_zero_pa = tran1.write_channel_zero * 1e12
echo "write_channel_zero_pa = $&write_channel_zero_pa"
let column_reverse_pa = column_reverse * 1e12
echo "column_reverse_pa = $&column_reverse_pa"
let isolation_drain_reverse_pa = isolation_drain_reverse * 1e12
echo "isolation_drain_reverse_pa = $&isolation_drain_reverse_pa"
let sense_drain_reverse_pa = sense_drain_reverse * 1e12
echo "sense_drain_reverse_pa = $&sense_drain_reverse_pa"
let sense_tail_reverse_pa = sense_tail_reverse * 1e12
echo "sense_tail_reverse_pa = $&sense_tail_reverse_pa"
let tail_channel_reverse_pa = tail_channel_reverse * 1e12
echo "tail_channel_reverse_pa = $&tail_channel_reverse_pa"
let write_drain_reverse_pa = write_drain_reverse * 1e12
echo "write_drain_reverse_pa = $&write_drain_reverse_pa"
let write_channel_reverse_pa = write_channel_reverse * 1e12
echo "write_channel_reverse_pa = $&write_channel_reverse_pa"
let tail_zero = tran1.tail_zero_v
echo "tail_zero_v = $&tail_zero"
echo "tail_reverse_v = $&tail_reverse_v"
rusage totalcputime
.endc
.end
