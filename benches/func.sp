* Read and write at 50 MHz, whole macro
.include ../cells/gw_macro.spice
.include macro_harness.spice
.include func_stimulus.spice
.include dose_macro.spice

* well at its code-15 target
.ic v(vpw)=-0.6
.include macro_released.spice

* saved nodes
.save v(clk) v(vpw)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmacro.xarray.xcol0.bl) v(xmacro.xarray.xcol0.blb) v(xmacro.xarray.xcol0.q0) v(xmacro.xarray.xcol0.qb0)
.save v(xmacro.wl0) v(xmacro.code3) v(xmacro.clamp_rel)

* well during the run
.meas tran vpw_max max v(vpw) from=100n to=1300n
.meas tran vpw_min min v(vpw) from=100n to=1300n

* 1.8 V device stress on the nodes nearest the well
.meas tran bl_max max v(xmacro.xarray.xcol0.bl)
.meas tran blb_max max v(xmacro.xarray.xcol0.blb)
.meas tran q_max max v(xmacro.xarray.xcol0.q0)
.meas tran qb_max max v(xmacro.xarray.xcol0.qb0)
.meas tran wl_max max v(xmacro.wl0)
.meas tran code_max max v(xmacro.code3)
.meas tran node_min_bl min v(xmacro.xarray.xcol0.bl)
.meas tran node_min_q min v(xmacro.xarray.xcol0.q0)
.meas tran node_min_wl min v(xmacro.wl0)
.meas tran dev18_max_v param='max(max(max(bl_max,blb_max),max(q_max,qb_max)),max(wl_max,code_max))-min(min(node_min_bl,node_min_q),node_min_wl)'

.control
run
rusage totalcputime
.endc
.end
