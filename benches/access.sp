* Read access, whole macro
.include ../cells/gw_macro.spice
.include macro_harness.spice
.include access_stimulus.spice
.include dose_macro.spice

* well at its code-15 target
.ic v(vpw)=-0.6
.include macro_released.spice

.save v(clk) v(xmacro.sae)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* clock rise to the slowest output, and clock fall to it
.meas tran t_ns param='slowest*1e9'
.meas tran clk_fall_to_dout_ns param='(slowest-10n)*1e9'
.meas tran t_sae when v(xmacro.sae)={vdd/2} rise=1 from=70n
.meas tran clk_fall_to_sae_ns param='(t_sae-80n)*1e9'

.control
run
rusage totalcputime
.endc
.end
