* Level shifter flips on a held well
.include ../cells/gw_lvlshift.spice
.include ../cells/gw_clamp.spice

.param well=-0.6

* supplies and the held well
vvss vss 0 0
vvdd vdd vss {vdd}
vvref vref vss {vref}
vwell well_source vss {well}
rwell well_source vpw 100
cwell vpw vss 10p

* input toggled both ways with real edges
vin in_source vss pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rin in_source in 100
cwire_in in vss 5f ; wire load estimate

* one shifter loaded as a code bit, one as the clamp release
xcode in bit bit_b vdd vss vpw gw_lvlshift
xrelease in released clamp_gate vdd vss vpw gw_lvlshift

* code bit load, the divider's bit inverter and its segment switch
xload_p short bit vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; as xinvp0 of gw_divider
xload_n short bit vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 pd=1.42 as=0.122 ps=1.42 ; as xinvn0 of gw_divider
xload_switch vpw short vpw vpw sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 pd=160.6 as=23.2 ps=160.6 ; as xshort0 of gw_divider

* clamp release load, the clamp gate with its channel shorted
xclamp clamp_gate vpw vpw gw_clamp

.save v(in) v(bit) v(bit_b) v(released) v(clamp_gate) v(vpw) v(vdd)

.control
set num_threads=1
tran 10p 50n

* find the input edges
let middle = 0.5*(v(vdd)[0] + v(vpw)[0])
let in_middle = 0.5*v(vdd)[0]
meas tran in_rise when v(in)=$&in_middle rise=1
meas tran in_fall when v(in)=$&in_middle fall=1
let end_time = time[length(time)-1]

* time each output edge inside its own half period
* An edge late by more than half a period is never credited to the next input edge.
let flip_ns = 0
let failed = 0
foreach node bit released bit_b clamp_gate
  let first = -1
  let second = -1
  meas tran first when v($node)=$&middle cross=1 from=$&in_rise to=$&in_fall
  meas tran second when v($node)=$&middle cross=1 from=$&in_fall to=$&end_time
  if first < 0 or second < 0
    echo "shift: $node does not flip both ways"
    let failed = 1
  else
    let first_ns = (first - in_rise)*1e9
    let second_ns = (second - in_fall)*1e9
    echo "flip_ns_in_rise_$node = $&first_ns"
    echo "flip_ns_in_fall_$node = $&second_ns"
    let flip_ns = 0.5*(flip_ns + first_ns + abs(flip_ns - first_ns))
    let flip_ns = 0.5*(flip_ns + second_ns + abs(flip_ns - second_ns))
  end
end

if failed > 0
  echo "shift: a shifter did not flip, so no figure is printed"
else
  echo "flip_ns = $&flip_ns"
end
rusage totalcputime
.endc
.end
