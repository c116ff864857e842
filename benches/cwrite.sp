* Bit-cell write with mismatch

.include ../cells/gw_bitcell.spice
.include ../cells/gw_pre.spice
.include ../cells/gw_wdrv.spice
.include dose_iread.spice
.param mc_mm_switch=1
.param vwell=-0.6

* supplies and well
vsupply vdd 0 {vdd}
vsupplya vdda 0 {vdd}
vground vss 0 0
vwell well 0 {vwell}
rwell well vpw 10k

* one cell holding a 1 on a column's bitlines
xcell bl blb wl q qb vdda vdd vss vpw gw_bitcell
xpre bl blb pre_b vdda vdd gw_pre
xwdrv bl blb wen din vdd vss gw_wdrv
cbl bl vss 20f ; the other 15 cells and the periphery, as in the column
cblb blb vss 20f ; as cbl
.ic v(q)=1.6 v(qb)=0

* precharge, then write a 0 in the order the control makes
vpre pre_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rpre pre_source pre_b 200
vwen wen_source 0 pwl(0 0 0.6n 0 0.7n {vdd})
rwen wen_source wen 200
rdin vss din 200
vword word 0 pulse(0 {vdd} 1n 0.1n 0.1n 8n 20n)
rword word wl 200

.control
set num_threads=1
save v(q) v(qb) v(wl) v(vdd)
tran 10p 6n
meas tran supply find v(vdd) at=0.1n
let half = supply / 2

* word line rise to the cell flip
meas tran q_end find v(q) at=6n
meas tran qb_end find v(qb) at=6n
if q_end gt qb_end
  echo "Error: the cell was not written"
else
  meas tran write_s trig v(wl) val=$&half rise=1 targ v(q) val=$&half fall=1
  let write_ns = write_s * 1e9
  echo "write_ns = $&write_ns"
end
rusage totalcputime
.endc
.end
