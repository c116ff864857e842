* Read access, whole macro
.include ../cells/gw_macro.spice
.include macro_harness.spice
.include access_stimulus.spice
.include dose_macro.spice

* well at its code-15 target
.ic v(vpw)=-0.6
.include macro_released.spice

.option klu bypass=1
.save v(clk) v(vdd) v(xmacro.sae)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set num_threads=1
* start from the initial conditions
* The whole macro's operating point takes about 11 CPU-minutes of gmin stepping, so it is skipped. Every node
* without an initial condition starts at 0 V, as just after power-up, and settles within the idle cycles.
tran 1n 200n uic
meas tran supply find v(vdd) at=1n
let half = supply / 2

* time every output from its clock rise: zeros read at 130 ns, ones at 150 ns
let slowest = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran fall_$bit trig v(clk) val=$&half rise=1 from=129n targ v(dout$bit) val=$&half fall=1 from=130n to=150n
  meas tran rise_$bit trig v(clk) val=$&half rise=1 from=149n targ v(dout$bit) val=$&half rise=1 from=150n to=170n
  if fall_$bit > slowest
    let slowest = fall_$bit
  end
  if rise_$bit > slowest
    let slowest = rise_$bit
  end
end

* clock fall to sae and to the slowest output
meas tran clk_fall when v(clk)=$&half fall=1 from=135n
meas tran sae_rise when v(xmacro.sae)=$&half rise=1 from=135n
let t_ns = slowest * 1e9
let clk_fall_to_dout_ns = (slowest - (clk_fall - 130n)) * 1e9
let clk_fall_to_sae_ns = (sae_rise - clk_fall) * 1e9
echo "t_ns = $&t_ns"
echo "clk_fall_to_dout_ns = $&clk_fall_to_dout_ns"
echo "clk_fall_to_sae_ns = $&clk_fall_to_sae_ns"
rusage totalcputime
.endc
.end
