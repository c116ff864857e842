* Bitline differential at sense, whole macro
.include ../cells/gw_macro_idle.spice
.include macro_harness.spice

* macro, calibration logic held at its done state
xmacro clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal_en code_in0 code_in1 code_in2 code_in3 bias_en rst_n done cal_fail code_out0 code_out1 code_out2 code_out3
+ vref vdd vdda vss vpw gw_macro_idle

.include bldiff_stimulus.spice
.include dose_macro.spice

* clamp released, well at its code-15 target
.include macro_released.spice

.option klu bypass=1
.save v(xmacro.sae) v(vpw) v(vdd) v(xmacro.wl0)
.save v(xmacro.xarray.xcol0.bl) v(xmacro.xarray.xcol0.blb) v(xmacro.xarray.xcol15.bl) v(xmacro.xarray.xcol15.blb)

.control
set num_threads=1
* start from the initial conditions
* The whole macro's operating point takes about 11 CPU-minutes of gmin stepping, so it is skipped. Every node
* without an initial condition starts at 0 V, as just after power-up, and settles within the idle cycles.
tran 1n 100n uic

* differential at the sense edge of the read of row 0
meas tran supply find v(vdd) at=1n
let half = supply / 2
let first = v(xmacro.xarray.xcol0.blb) - v(xmacro.xarray.xcol0.bl)
let last = v(xmacro.xarray.xcol15.blb) - v(xmacro.xarray.xcol15.bl)
meas tran t_sae when v(xmacro.sae)=$&half rise=1 from=50n
meas tran dv_first find first when v(xmacro.sae)=$&half rise=1 from=50n
meas tran dv_last find last when v(xmacro.sae)=$&half rise=1 from=50n
meas tran vpw_at_sense find v(vpw) when v(xmacro.sae)=$&half rise=1 from=50n

* report the smaller of the two columns
let dv_mv = 1000 * dv_first
if dv_last < dv_first
  let dv_mv = 1000 * dv_last
end
echo "dv_mv = $&dv_mv"
rusage totalcputime
.endc
.end
