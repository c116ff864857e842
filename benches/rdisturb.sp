* Bit-cell read disturb with mismatch

.include ../cells/gw_bitcell.spice
.include dose_iread.spice
.param mc_mm_switch=1
.param vwell=-0.6

* supplies and well
vsupply vdd 0 {vdd}
vsupplya vdda 0 {vdd}
vground vss 0 0
vwell well 0 {vwell}
rwell well vpw 10k

* cell holding a 0 on the bl side, both bitlines held at the precharge level
* Holding the bitlines is harder on the cell than a floating precharge, which droops as the cell reads.
xcell bl blb wl q qb vdda vdd vss vpw gw_bitcell
rbl vdda bl 100
rblb vdda blb 100
.ic v(q)=0 v(qb)=1.6

* word line from a row driver, high for 8 ns
vword word 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 8n 20n)
rword word wl 200

.control
set num_threads=1
save v(q) v(qb) v(wl)
tran 10p 10n

* largest read bump and the state after the word line falls
meas tran bump max v(q) from=0.3n to=8.3n
meas tran q_end find v(q) at=10n
meas tran qb_end find v(qb) at=10n
let bump_mv = bump * 1e3
let flipped = q_end gt qb_end
echo "bump_mv = $&bump_mv"
echo "flipped = $&flipped"
rusage totalcputime
.endc
.end
