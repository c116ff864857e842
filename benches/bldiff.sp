* Bitline differential at sense, whole macro
.include ../cells/gw_macro.spice
.include macro_harness.spice
.include bldiff_stimulus.spice
.include dose_macro.spice

* well at its code-15 target
.ic v(vpw)=-0.6
.include macro_released.spice

.option gmin=1e-15
.save v(xmacro.sae) v(vpw) v(xmacro.wl0)
.save v(xmacro.xarray.xcol0.bl) v(xmacro.xarray.xcol0.blb) v(xmacro.xarray.xcol15.bl) v(xmacro.xarray.xcol15.blb)

* differential at the sense edge of the read of row 0
.meas tran t_sae when v(xmacro.sae)={vdd/2} rise=1 from=50n
.meas tran dv_first find par('v(xmacro.xarray.xcol0.blb)-v(xmacro.xarray.xcol0.bl)') at=t_sae
.meas tran dv_last find par('v(xmacro.xarray.xcol15.blb)-v(xmacro.xarray.xcol15.bl)') at=t_sae
.meas tran vpw_at_sense find v(vpw) at=t_sae
.meas tran dv_mv param='1000*min(dv_first,dv_last)'

.control
run
rusage totalcputime
.endc
.end
