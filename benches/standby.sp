* Standby current, clock running, no access
.include ../cells/gw_macro_cal_supply.spice
.include macro_harness.spice

* macro with the routed calibration logic
* gw_macro_cal_supply is gw_macro with gw_cal's supply pin on its last port (tools/macro_cal_supply.py), which a second
* source at vdd feeds, so vvdd_cal carries gw_cal's share of the vdd current and vvdd the rest. A 0 V ammeter from vdd
* instead made the run about nine times slower.
xmacro clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal_en code_in0 code_in1 code_in2 code_in3 bias_en rst_n done cal_fail code_out0 code_out1 code_out2 code_out3
+ vref vdd vdda vss vpw vdd_cal gw_macro_cal_supply
vvdd_cal vdd_cal vss {vdd}
.ic v(vdd_cal)={vdd} ; as vdd in macro_released.spice

.include standby_stimulus.spice
.include dose_macro.spice

* clamp released, well at its code-15 target, calibration done
* At 27 C the reference does not pass its trip in the first window, so a calibration ends at code 15.
.include macro_released.spice
.include cal_done.spice
.param cal_enable=1

.option klu bypass=1
.save v(vpw) v(vdd) i(vvdd) i(vvdda) i(vvref) i(vvdd_cal) v(done) v(code_out0) v(code_out1) v(code_out2) v(code_out3)
.save v(xmacro.replica_enable) v(xmacro.replica_sample) v(xmacro.replica_strobe) v(xmacro.xcal.state_clock)

.control
set num_threads=1
* start from the initial conditions
* The whole macro's operating point takes about 11 CPU-minutes of gmin stepping, so it is skipped. Every node
* without an initial condition starts at 0 V, as just after power-up, and settles within the idle cycles.
tran 1n 840n uic

* array current at the first clock edge
meas tran i_vdda_first find i(vvdda) at=10n
let vdda_first_edge_ua = -1e6 * i_vdda_first
echo "vdda_first_edge_ua = $&vdda_first_edge_ua"

* mean supply current over 0.6 us, 15 pump periods
meas tran i_vdd avg i(vvdd) from=200n to=800n
meas tran i_vdda avg i(vvdda) from=200n to=800n
meas tran i_vref avg i(vvref) from=200n to=800n
meas tran i_cal avg i(vvdd_cal) from=200n to=800n
meas tran vpw_mean avg v(vpw) from=200n to=800n

* calibration stays done at code 15
meas tran supply_level avg v(vdd) from=200n to=800n
meas tran done_level min v(done) from=200n to=800n
meas tran code_level0 min v(code_out0) from=200n to=800n
meas tran code_level1 min v(code_out1) from=200n to=800n
meas tran code_level2 min v(code_out2) from=200n to=800n
meas tran code_level3 min v(code_out3) from=200n to=800n
let high = 0.8*supply_level
if done_level < high or code_level0 < high or code_level1 < high or code_level2 < high or code_level3 < high
  echo "Error: calibration left its done state at code 15"
  quit 1
end

* replica idle and the search's clock gated off
meas tran enable_level max v(xmacro.replica_enable) from=200n to=800n
meas tran sample_level max v(xmacro.replica_sample) from=200n to=800n
meas tran strobe_level max v(xmacro.replica_strobe) from=200n to=800n
meas tran state_clock_level max v(xmacro.xcal.state_clock) from=200n to=800n
let low = 0.2*supply_level
if enable_level > low or sample_level > low or strobe_level > low or state_clock_level > low
  echo "Error: the replica or the search clock ran after done"
  quit 1
end
let i_ua = -1e6 * (i_vdd + i_cal + i_vdda + i_vref)
let vdd_ua = -1e6 * (i_vdd + i_cal)
let vdda_ua = -1e6 * i_vdda
let vref_ua = -1e6 * i_vref
* gw_cal's share of vdd_ua
let cal_ua = -1e6 * i_cal
echo "i_ua = $&i_ua"
echo "vdd_ua = $&vdd_ua"
echo "vdda_ua = $&vdda_ua"
echo "vref_ua = $&vref_ua"
echo "cal_ua = $&cal_ua"
rusage totalcputime
.endc
.end
