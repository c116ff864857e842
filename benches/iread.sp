* Bit-cell read current under reverse body bias

.include ../cells/gw_bitcell.spice
.include dose_iread.spice

* supplies and well
vsupply vdd 0 {vdd}
vsupplya vdda 0 {vdd}
vground vss 0 0
vwell well 0 0
rwell well vpw 10k

* cell reading a 0 on the bl side
xcell bl blb wl q qb vdda vdd vss vpw gw_bitcell
vbl vdda bl 0
vblb vdda blb 0
.ic v(q)=0 v(qb)={vdd}

* word line from a row driver
vword word 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 10n 20n)
rword word wl 200

.control
set num_threads=1
save i(vbl) v(q) v(qb)

* read at zero bias
tran 5p 3n
meas tran current_zero avg i(vbl) from=2.5n to=3n
meas tran q_zero find v(q) at=3n
meas tran qb_zero find v(qb) at=3n

* read at the -0.6 V code
alter vwell dc=-0.6
tran 5p 3n
meas tran current_reverse avg i(vbl) from=2.5n to=3n
meas tran q_reverse find v(q) at=3n
meas tran qb_reverse find v(qb) at=3n

* fail if the read flipped the cell
if tran1.q_zero ge tran1.qb_zero or q_reverse ge qb_reverse
  echo "Error: the cell flipped during the read"
end

let ratio = current_reverse / tran1.current_zero
let i_zero_ua = tran1.current_zero * 1e6
let i_reverse_ua = current_reverse * 1e6
let bump_zero_mv = tran1.q_zero * 1e3
let bump_reverse_mv = q_reverse * 1e3
echo "iread_zero_ua = $&i_zero_ua"
echo "iread_reverse_ua = $&i_reverse_ua"
echo "read_bump_zero_mv = $&bump_zero_mv"
echo "read_bump_reverse_mv = $&bump_reverse_mv"
echo "ratio = $&ratio"
rusage totalcputime
.endc
