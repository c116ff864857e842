* Standby current, clock running, no access
.include ../cells/gw_macro.spice
.include macro_harness.spice
.include standby_stimulus.spice
.include dose_macro.spice

* well at its code-15 target
.ic v(vpw)=-0.6
.include macro_released.spice

.option klu
.save v(vpw) i(vvdd) i(vvdda) i(vvref)

.control
tran 1n 1280n

* mean supply current over 1 us
meas tran i_vdd avg i(vvdd) from=200n to=1200n
meas tran i_vdda avg i(vvdda) from=200n to=1200n
meas tran i_vref avg i(vvref) from=200n to=1200n
meas tran vpw_mean avg v(vpw) from=200n to=1200n
let i_ua = -1e6 * (i_vdd + i_vdda + i_vref)
let vdd_ua = -1e6 * i_vdd
let vdda_ua = -1e6 * i_vdda
let vref_ua = -1e6 * i_vref
echo "i_ua = $&i_ua"
echo "vdd_ua = $&vdd_ua"
echo "vdda_ua = $&vdda_ua"
echo "vref_ua = $&vref_ua"
rusage totalcputime
.endc
.end
