* Read access, whole macro
.include ../cells/gw_macro_idle.spice
.include macro_harness.spice

* macro, calibration logic held at its done state
xmacro clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal_en code_in0 code_in1 code_in2 code_in3 bias_en rst_n done cal_fail code_out0 code_out1 code_out2 code_out3
+ vref vdd vdda vss vpw gw_macro_idle

.include access_stimulus.spice
.include dose_macro.spice

* clamp released, well at its code-15 target
.include macro_released.spice

.option klu bypass=1
.save v(clk) v(vdd) v(xmacro.sae) v(xmacro.xctrl.iso_off) v(xmacro.xctrl.sae_arm) v(xmacro.xctrl.sae_b) v(xmacro.iso) v(xmacro.iso_b)
.save v(xmacro.pre_b) v(xmacro.wl_en) v(xmacro.wl1) v(xmacro.wl2)
* latch inputs, named as in the extracted column
.save v(xmacro.xarray.xcol0.xdout_set_b) v(xmacro.xarray.xcol1.xdout_set_b) v(xmacro.xarray.xcol2.xdout_set_b) v(xmacro.xarray.xcol3.xdout_set_b)
.save v(xmacro.xarray.xcol4.xdout_set_b) v(xmacro.xarray.xcol5.xdout_set_b) v(xmacro.xarray.xcol6.xdout_set_b) v(xmacro.xarray.xcol7.xdout_set_b)
.save v(xmacro.xarray.xcol8.xdout_set_b) v(xmacro.xarray.xcol9.xdout_set_b) v(xmacro.xarray.xcol10.xdout_set_b) v(xmacro.xarray.xcol11.xdout_set_b)
.save v(xmacro.xarray.xcol12.xdout_set_b) v(xmacro.xarray.xcol13.xdout_set_b) v(xmacro.xarray.xcol14.xdout_set_b) v(xmacro.xarray.xcol15.xdout_set_b)
.save v(xmacro.xarray.xcol0.xdout_reset_b) v(xmacro.xarray.xcol1.xdout_reset_b) v(xmacro.xarray.xcol2.xdout_reset_b) v(xmacro.xarray.xcol3.xdout_reset_b)
.save v(xmacro.xarray.xcol4.xdout_reset_b) v(xmacro.xarray.xcol5.xdout_reset_b) v(xmacro.xarray.xcol6.xdout_reset_b) v(xmacro.xarray.xcol7.xdout_reset_b)
.save v(xmacro.xarray.xcol8.xdout_reset_b) v(xmacro.xarray.xcol9.xdout_reset_b) v(xmacro.xarray.xcol10.xdout_reset_b) v(xmacro.xarray.xcol11.xdout_reset_b)
.save v(xmacro.xarray.xcol12.xdout_reset_b) v(xmacro.xarray.xcol13.xdout_reset_b) v(xmacro.xarray.xcol14.xdout_reset_b) v(xmacro.xarray.xcol15.xdout_reset_b)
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

* time every output from its clock rise: zeros read from row 1 at 130 ns, ones from row 2 at 150 ns
let slowest = 0
let slow_bit = 0
let slow_read = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran fall_$bit trig v(clk) val=$&half rise=1 from=129n targ v(dout$bit) val=$&half fall=1 from=130n to=150n
  meas tran rise_$bit trig v(clk) val=$&half rise=1 from=149n targ v(dout$bit) val=$&half rise=1 from=150n to=170n
  if fall_$bit > slowest
    let slowest = fall_$bit
    let slow_bit = $bit
    let slow_read = 0
  end
  if rise_$bit > slowest
    let slowest = rise_$bit
    let slow_bit = $bit
    let slow_read = 1
  end
end
let t_ns = slowest * 1e9
echo "t_ns = $&t_ns"

* split the slowest read at its clock fall
* A one sets the output latch through set_b and a zero resets it through reset_b.
set column = "$&slow_bit"
let start = 135n + 20n * slow_read
let stop = start + 10n
if slow_read = 0
  set latch = xmacro.xarray.xcol{$column}.xdout_reset_b
  set row = 1
else
  set latch = xmacro.xarray.xcol{$column}.xdout_set_b
  set row = 2
end
meas tran clk_fall when v(clk)=$&half fall=1 from=$&start to=$&stop
meas tran wl_en_fall when v(xmacro.wl_en)=$&half fall=1 from=$&start to=$&stop
meas tran wl_fall when v(xmacro.wl{$row})=$&half fall=1 from=$&start to=$&stop
meas tran iso_off_rise when v(xmacro.xctrl.iso_off)=$&half rise=1 from=$&start to=$&stop
meas tran iso_fall when v(xmacro.iso)=$&half fall=1 from=$&start to=$&stop
meas tran iso_b_rise when v(xmacro.iso_b)=$&half rise=1 from=$&start to=$&stop
meas tran sae_arm_rise when v(xmacro.xctrl.sae_arm)=$&half rise=1 from=$&start to=$&stop
meas tran sae_b_fall when v(xmacro.xctrl.sae_b)=$&half fall=1 from=$&start to=$&stop
meas tran sae_rise when v(xmacro.sae)=$&half rise=1 from=$&start to=$&stop
meas tran latch_fall when v($latch)=$&half fall=1 from=$&start to=$&stop
meas tran pre_b_fall when v(xmacro.pre_b)=$&half fall=1 from=$&start to=$&stop
let dout_time = slowest + 130n + 20n * slow_read
echo "slowest_bit = $&slow_bit"
echo "slowest_read = $&slow_read"

* print the stages of the clock-fall path
let clk_fall_to_iso_off_ns = (iso_off_rise - clk_fall) * 1e9
let iso_off_to_iso_b_ns = (iso_b_rise - iso_off_rise) * 1e9
let iso_b_to_sae_b_ns = (sae_b_fall - iso_b_rise) * 1e9
let sae_b_to_sae_ns = (sae_rise - sae_b_fall) * 1e9
let sae_to_latch_ns = (latch_fall - sae_rise) * 1e9
let latch_to_dout_ns = (dout_time - latch_fall) * 1e9
let clk_fall_to_wl_en_ns = (wl_en_fall - clk_fall) * 1e9
let wl_en_to_wl_ns = (wl_fall - wl_en_fall) * 1e9
echo "clk_fall_to_wl_en_ns = $&clk_fall_to_wl_en_ns"
echo "wl_en_to_wl_ns = $&wl_en_to_wl_ns"
echo "clk_fall_to_iso_off_ns = $&clk_fall_to_iso_off_ns"
echo "iso_off_to_iso_b_ns = $&iso_off_to_iso_b_ns"
echo "iso_b_to_sae_b_ns = $&iso_b_to_sae_b_ns"
echo "sae_b_to_sae_ns = $&sae_b_to_sae_ns"
echo "sae_to_latch_ns = $&sae_to_latch_ns"
echo "latch_to_dout_ns = $&latch_to_dout_ns"
let clk_fall_to_sae_ns = (sae_rise - clk_fall) * 1e9
let clk_fall_to_dout_ns = (dout_time - clk_fall) * 1e9
echo "clk_fall_to_sae_ns = $&clk_fall_to_sae_ns"
echo "clk_fall_to_dout_ns = $&clk_fall_to_dout_ns"

* print the ordering margins, each positive when the order holds
let wl_to_iso_off_ns = (iso_fall - wl_fall) * 1e9
let iso_b_to_sae_ns = (sae_rise - iso_b_rise) * 1e9
let iso_to_iso_b_ns = (iso_b_rise - iso_fall) * 1e9
let iso_to_sae_ns = (sae_rise - iso_fall) * 1e9
let wl_to_pre_b_ns = (pre_b_fall - wl_fall) * 1e9
echo "wl_to_iso_off_ns = $&wl_to_iso_off_ns"
echo "iso_to_iso_b_ns = $&iso_to_iso_b_ns"
echo "iso_b_to_sae_ns = $&iso_b_to_sae_ns"
echo "iso_to_sae_ns = $&iso_to_sae_ns"
echo "wl_to_pre_b_ns = $&wl_to_pre_b_ns"
let sae_arm_to_iso_b_ns = (iso_b_rise - sae_arm_rise) * 1e9
echo "sae_arm_to_iso_b_ns = $&sae_arm_to_iso_b_ns"
rusage totalcputime
.endc
.end
