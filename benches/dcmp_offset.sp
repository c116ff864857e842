* Replica comparator offset after correlated double sampling

.param vin=0 vdrop=0 trip=1
.option gmin=1e-15 klu

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* enable, store and a half-period strobe on the calibration timing
venable enable_source 0 pwl(0 0 2n 0 2.1n {vdd})
renable enable_source enable 100
vsample sample_source 0 pwl(0 0 30n 0 30.1n {vdd})
rsample sample_source sample 100
vstrobe strobe_source 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
rstrobe strobe_source strobe 100

* lines at vdda through a source impedance, both stepped down by vdrop after the store and rbl by vin more
vrbl rbl_source 0 pwl(0 {vdd} 35n {vdd} 40n {vdd+vin-vdrop})
rrbl rbl_source rbl 10k
vrref rref_source 0 pwl(0 {vdd} 35n {vdd} 40n {vdd-vdrop})
rrref rref_source rref 10k
crbl rbl 0 60f ; line load estimate
crref rref 0 60f ; as crbl

* pace the time steps through the decision
* Its breakpoints hold the step near 50 ps for 12 ns from the strobe rise, so both latches resolve on a fine grid.
vpace pace 0 pulse(0 1m 60n 10p 10p 15p 50p 240)
rpace pace 0 1k

* comparator
xdcmp rbl rref enable sample strobe leaky resolved vdda vdd vss gw_dcmp
cleaky leaky vss 5f ; load estimate, calibration logic input and wire
cresolved resolved vss 5f ; as cleaky

.csparam trip_search={trip}

.control
set num_threads=1
save v(leaky) v(resolved) v(sample)

* bisect on the rbl step that flips the decision
* A lower rbl reads leaky, so the flip point is the input-referred offset with its sign.
let low = -40m
let high = 40m
let step = 0
while step < 14
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran 0.2n 75n
  meas tran level find v(leaky) at=74n
  let supply = v(sample)[length(v(sample))-1]
  if level > 0.8*supply
    let low = middle
  else
    if level < 0.2*supply
      let high = middle
    else
      echo "dcmp_offset: leaky is neither high nor low"
      quit 1
    end
  end
  let step = step + 1
end

* fail if the search hit an end of its range
if low < -39.9m or high > 39.9m
  echo "dcmp_offset: no flip within 40 mV"
  quit 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"

* bisect on the common drop that sets resolved, unless trip=0
if $&trip_search = 0
  rusage totalcputime
  quit 0
end
alterparam vin = 0
let low = -40m
let high = 40m
let step = 0
while step < 14
  let middle = (low + high)/2
  alterparam vdrop = $&middle
  reset
  tran 0.2n 75n
  meas tran level find v(resolved) at=74n
  let supply = v(sample)[length(v(sample))-1]
  if level > 0.8*supply
    let high = middle
  else
    if level < 0.2*supply
      let low = middle
    else
      echo "dcmp_offset: resolved is neither high nor low"
      quit 1
    end
  end
  let step = step + 1
end
if high > 39.9m or low < -39.9m
  echo "dcmp_offset: resolved does not flip within 40 mV"
  quit 1
end
let trip_mv = (low + high)/2*1e3

echo "trip_mv = $&trip_mv"
rusage totalcputime
.endc

.end
