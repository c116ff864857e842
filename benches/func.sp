* Read and write at 50 MHz, whole macro
.include ../cells/gw_macro_idle.spice
.include macro_harness.spice

* macro, calibration logic held at its done state
xmacro clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal_en code_in0 code_in1 code_in2 code_in3 bias_en rst_n done cal_fail code_out0 code_out1 code_out2 code_out3
+ vref vdd vdda vss vpw gw_macro_idle

.include func_stimulus.spice
.include dose_macro.spice

* clamp released, well at its code-15 target
.include macro_released.spice

.option klu bypass=1
.save v(clk) v(vpw) v(vdd) i(vvdd) i(vvdda) i(vvref)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmacro.xarray.xcol0.bl) v(xmacro.xarray.xcol0.blb) v(xmacro.xarray.xcol0.q0) v(xmacro.xarray.xcol0.qb0)
.save v(xmacro.wl0) v(xmacro.code3) v(xmacro.clamp_rel)

.control
set num_threads=1
* start from the initial conditions
* The whole macro's operating point takes about 11 CPU-minutes of gmin stepping, so it is skipped. Every node
* without an initial condition starts at 0 V, as just after power-up, and settles within the idle cycles.
tran 1n 1360n uic

* array current at the first clock edge
meas tran i_vdda_first find i(vvdda) at=10n
let vdda_first_edge_ua = -1e6 * i_vdda_first
echo "vdda_first_edge_ua = $&vdda_first_edge_ua"

* supply current of the second write and read bursts, 16 cycles each at 50 MHz
* The bursts of the complement run on a settled well. The bench's 16 output load buffers share vdd and are included.
meas tran i_write_vdd avg i(vvdd) from=690n to=1010n
meas tran i_write_vdda avg i(vvdda) from=690n to=1010n
meas tran i_write_vref avg i(vvref) from=690n to=1010n
meas tran i_read_vdd avg i(vvdd) from=1010n to=1330n
meas tran i_read_vdda avg i(vvdda) from=1010n to=1330n
meas tran i_read_vref avg i(vvref) from=1010n to=1330n
let write_current_ua = -1e6 * (i_write_vdd + i_write_vdda + i_write_vref)
let read_current_ua = -1e6 * (i_read_vdd + i_read_vdda + i_read_vref)
echo "write_current_ua = $&write_current_ua"
echo "read_current_ua = $&read_current_ua"

* well during the run
meas tran vpw_max max v(vpw) from=100n to=1300n
meas tran vpw_min min v(vpw) from=100n to=1300n

* bound the 1.8 V device stress on the nodes nearest the well
* Highest minus lowest over the watched nodes bounds any gate, source or drain voltage between them.
meas tran bl_max max v(xmacro.xarray.xcol0.bl)
meas tran blb_max max v(xmacro.xarray.xcol0.blb)
meas tran q_max max v(xmacro.xarray.xcol0.q0)
meas tran qb_max max v(xmacro.xarray.xcol0.qb0)
meas tran wl_max max v(xmacro.wl0)
meas tran code_max max v(xmacro.code3)
meas tran bl_min min v(xmacro.xarray.xcol0.bl)
meas tran q_min min v(xmacro.xarray.xcol0.q0)
meas tran wl_min min v(xmacro.wl0)
compose highs values $&bl_max $&blb_max $&q_max $&qb_max $&wl_max $&code_max
compose lows values $&bl_min $&q_min $&wl_min
let dev18_bound_v = vecmax(highs) - vecmin(lows)
echo "dev18_bound_v = $&dev18_bound_v"
rusage totalcputime
.endc
.end
