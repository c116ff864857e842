* Cell hold and read current against well voltage

.include ../cells/gw_bitcell.spice
.include dose_curves.spice

.option gmin=1e-15 klu

* supplies and well
vsupply vdd 0 {vdd}
vground vss 0 0
vwell well 0 0

* cell in hold, supply and both bitlines through one ammeter
vhold vdd bl0 0
vhold_b bl0 blb0 0
vhold_word wl0 0 0
xhold bl0 blb0 wl0 q0 qb0 bl0 vdd vss well gw_bitcell

* cell reading a 0 on the bl side, word line high
vread vdd bl1 0
vread_b vdd blb1 0
vword wl1 0 {vdd}
xread bl1 blb1 wl1 q1 qb1 vdd vdd vss well gw_bitcell

.nodeset v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd}

.control
set num_threads=1

* zero bias, then every code
let point = -1
while point < 16
  if point < 0
    let well_v = 0
  else
    let well_v = -0.1 - point*0.5/15
  end
  alter vwell dc = well_v
  op
  if v(q0) ge v(qb0) or v(q1) ge v(qb1)
    echo "Error: a cell flipped at well $&well_v V"
    quit 1
  end
  let hold_pa = i(vhold)*1e12
  let read_ua = i(vread)*1e6
  if point < 0
    echo "hold_pa_zero = $&hold_pa"
    echo "read_ua_zero = $&read_ua"
  else
    echo "hold_pa_code$&point = $&hold_pa"
    echo "read_ua_code$&point = $&read_ua"
  end
  destroy all
  let point = point + 1
end
rusage totalcputime
.endc
.end
