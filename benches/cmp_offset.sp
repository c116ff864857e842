* Well comparator offset
.include ../cells/gw_cmp.spice

.param vin=0
.option gmin=1e-15 klu

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock with real edges
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 100
cwire_clk clk vss 5f ; wire load estimate

* inputs as in the bias block, tap against vss, each through 100 kohm with 0.2 pF
vtap tap_source 0 {vin}
rtap tap_source inp 100k
ctap inp vss 0.2p
vreference reference_source 0 0
rreference reference_source inn 100k
creference inn vss 0.2p

* comparator and its pump-gate load
xcmp clk inp inn out vdd vss gw_cmp
xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(clk)

* bisect on the tap voltage that flips the decision of the first strobe
* A tap above vss reads high, so the flip point is the offset with its sign.
let low = -60m
let high = 60m
let step = 0
while step < 16
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran 0.1n 19n
  meas tran level find v(out) at=18n
  let supply = v(clk)[length(v(clk))-1]
  if level > 0.8*supply
    let high = middle
  else
    if level < 0.2*supply
      let low = middle
    else
      echo "cmp_offset: out is neither high nor low"
      quit 1
    end
  end
  let step = step + 1
end

* fail if the search hit an end of its range
if low < -59.9m or high > 59.9m
  echo "cmp_offset: no flip within 60 mV"
  quit 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
rusage totalcputime
.endc

.end
