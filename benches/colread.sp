* Read of one cell on the drawn bit column

.include ../cells/gw_bitcol.spice
.include dose_colread.spice

* supplies and well
vground vss 0 0
vsupply vdd vss {vdd}
vsupplya vdda vss {vdd}
vwell well vss -0.6
rwell well vpw 10k

* column, write driver off
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b iso iso_b wen din sae dout vdda vdd vss vpw gw_bitcol
vlow low vss 0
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
rwen low wen 200
rdin low din 200

* two reads at 50 MHz, clk rising at 5 and 25 ns and falling at 15 and 35 ns
* Row 1 is read first, so the output must be high before row 0 and fall on it.
* The edges follow the order of gw_ctrl. After clk rise sae falls, the
* isolation gates turn on, pre_b rises and the word line rises. After clk
* fall the word line falls, the isolation gates turn off, sae rises and
* pre_b falls.
vpre pre_drive vss pwl(0 0 5.2n 0 5.3n {vdd} 15.9n {vdd} 16.0n 0 25.2n 0 25.3n {vdd} 35.9n {vdd} 36.0n 0)
vword1 wl1_drive vss pwl(0 0 5.5n 0 5.6n {vdd} 15.3n {vdd} 15.4n 0)
vword0 wl0_drive vss pwl(0 0 25.5n 0 25.6n {vdd} 35.3n {vdd} 35.4n 0)
viso iso_drive vss pwl(0 {vdd} 15.45n {vdd} 15.55n 0 25.2n 0 25.3n {vdd} 35.45n {vdd} 35.55n 0)
viso_b iso_b_drive vss pwl(0 0 15.45n 0 15.55n {vdd} 25.2n {vdd} 25.3n 0 35.45n 0 35.55n {vdd})
vsae sae_drive vss pwl(0 0 15.6n 0 15.7n {vdd} 25.1n {vdd} 25.2n 0 35.6n 0 35.7n {vdd})
rpre pre_drive pre_b 200
rword1 wl1_drive wl1 200
rword0 wl0_drive wl0 200
riso iso_drive iso 200
riso_b iso_b_drive iso_b 200
rsae sae_drive sae 100

* load the output
cdout dout vss 10f
xload dout vss vss vdd vdd load_out sky130_fd_sc_hd__buf_1

* cell 0 holds 0 and the other 15 hold 1
.ic v(xcol.q0)=0 v(xcol.qb0)=1.6
.ic v(xcol.q1)=1.6 v(xcol.q2)=1.6 v(xcol.q3)=1.6 v(xcol.q4)=1.6 v(xcol.q5)=1.6 v(xcol.q6)=1.6 v(xcol.q7)=1.6 v(xcol.q8)=1.6
.ic v(xcol.q9)=1.6 v(xcol.q10)=1.6 v(xcol.q11)=1.6 v(xcol.q12)=1.6 v(xcol.q13)=1.6 v(xcol.q14)=1.6 v(xcol.q15)=1.6
.ic v(xcol.qb1)=0 v(xcol.qb2)=0 v(xcol.qb3)=0 v(xcol.qb4)=0 v(xcol.qb5)=0 v(xcol.qb6)=0 v(xcol.qb7)=0 v(xcol.qb8)=0
.ic v(xcol.qb9)=0 v(xcol.qb10)=0 v(xcol.qb11)=0 v(xcol.qb12)=0 v(xcol.qb13)=0 v(xcol.qb14)=0 v(xcol.qb15)=0

.control
set num_threads=1
save v(xcol.bl) v(xcol.blb) v(wl0) v(sae) v(dout) v(vdd) v(vpw)
tran 10p 40n

* find the sense edge and the word line
meas tran supply find v(vdd) at=1n
let half = supply / 2
let t_sae = -1
let t_word = -1
let t_dout = -1
meas tran t_word when v(wl0)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=2
meas tran dout_one find v(dout) at=25n
meas tran t_dout when v(dout)=$&half fall=1 from=25n

* differential at sense, positive for a correct read of 0
let swing = v(xcol.blb) - v(xcol.bl)
meas tran dv find swing when v(sae)=$&half rise=2
meas tran vpw_at_sense find v(vpw) when v(sae)=$&half rise=2

* report only a read that happened and came out right
if t_word < 0 or t_sae < 0
  echo "colread: the word line or sae never rose, no read"
else
  if dout_one < half or t_dout < t_sae
    echo "colread: dout was not high after row 1 or did not fall on row 0, the read failed"
  else
    let dv_mv = 1000 * dv
    let sae_to_dout_ps = 1e12 * (t_dout - t_sae)
    echo "dv_mv = $&dv_mv"
    echo "sae_to_dout_ps = $&sae_to_dout_ps"
    echo "vpw_at_sense = $&vpw_at_sense"
  end
end
rusage totalcputime
.endc
.end
