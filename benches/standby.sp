* Standby current, clock running, no access
.include ../cells/gw_macro.spice
.include macro_harness.spice
.include standby_stimulus.spice
.include dose_macro.spice

* well at its code-15 target
.ic v(vpw)=-0.6
.include macro_released.spice

.save v(vpw) i(vvdd) i(vvdda) i(vvref)

* mean supply current over 1 us
.meas tran i_vdd avg i(vvdd) from=200n to=1200n
.meas tran i_vdda avg i(vvdda) from=200n to=1200n
.meas tran i_vref avg i(vvref) from=200n to=1200n
.meas tran i_ua param='-1e6*(i_vdd+i_vdda+i_vref)'
.meas tran vpw_mean avg v(vpw) from=200n to=1200n

.control
run
rusage totalcputime
.endc
.end
