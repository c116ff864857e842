* Power-up, clamp and clock stop of the well bias
.include ../cells/gw_ctrl.spice
.include ../cells/gw_bias.spice
.include bias_harness.spice

.param code=15
.param target={-0.1-code*0.0333}
.param t_vref=0.1u t_vdd=1u t_rst=2.5u t_clk=7.5u
.param t_bias_off=9.5u t_clk_stop=11.7u t_bias_on=12u t_clk_restart=12.3u t_stop=14.4u
.param t_clamped={t_bias_off+100n}

* reference first, then the supplies
* vref leads vdd by 0.9 us, the order the operating notes forbid, so the bench bounds the well it leaves.
vvss vss 0 0
vvdd vdd_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rvdd vdd_source vdd 1
vvdda vdda_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rvdda vdda_source vdda 1
vvref vref_source vss pwl(0 0 {t_vref} 0 {t_vref+0.1u} {vref})
rvref vref_source vref 100

* reset, bias enable and code
* bias_en follows the supply from the start; it falls while the well regulates and rises again with the clock stopped.
vrst_n rst_n_source vss pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
rrst_n rst_n_source rst_n 100
vbias_en bias_en_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd} {t_bias_off} {vdd} {t_bias_off+0.1n} 0 {t_bias_on} 0 {t_bias_on+0.1n} {vdd})
rbias_en bias_en_source bias_en 100
vcode_in0 code_in0_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rcode_in0 code_in0_source code_in0 100
vcode_in1 code_in1_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rcode_in1 code_in1_source code_in1 100
vcode_in2 code_in2_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rcode_in2 code_in2_source code_in2 100
vcode_in3 code_in3_source vss pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rcode_in3 code_in3_source code_in3 100

* clock, 5 us after reset, stopped low after bias_en falls and restarted
* The clock runs 2.2 us past the fall of bias_en, so the pump would stroke many times into the closed clamp if it could.
* Two pulse trains in series add; the second one starts only after the first one has stopped low.
vclk1 clk_first vss pulse(0 {vdd} {t_clk} 0.1n 0.1n 9.9n 20n {floor((t_clk_stop-t_clk)/20n)})
vclk2 clk_source clk_first pulse(0 {vdd} {t_clk_restart} 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 100
cwire_clk clk vss 5f ; wire load estimate

.save v(vpw) v(vdd) v(vref) v(clk) v(clamp_rel) v(bias_en)
.save @m.xbias.xclamp.xclamp.msky130_fd_pr__nfet_g5v0d10v5[id]

.csparam target_v={target}
.csparam t_clk_s={t_clk}
.csparam t_bias_off_s={t_bias_off}
.csparam t_clamped_s={t_clamped}
.csparam t_clk_stop_s={t_clk_stop}
.csparam t_bias_on_s={t_bias_on}
.csparam t_clk_restart_s={t_clk_restart}
.csparam t_stop_s={t_stop}

.control
set num_threads=1
tran 1n $&t_stop_s
let target = $&target_v

* peak well above vss, before the clock and over the whole run
meas tran vpw_peak_before_clock_v max v(vpw) from=0 to=$&t_clk_s
meas tran vpw_peak_v max v(vpw)
echo "vpw_peak_before_clock_v = $&vpw_peak_before_clock_v"
echo "vpw_peak_v = $&vpw_peak_v"

* release and well level before bias_en falls
meas tran clamp_rel_running_v max v(clamp_rel) from=$&t_clk_s to=$&t_bias_off_s
meas tran vpw_before_off_v find v(vpw) at=$&t_bias_off_s
echo "clamp_rel_running_v = $&clamp_rel_running_v"
echo "vpw_before_off_v = $&vpw_before_off_v"

* settle after the first release, from a clamped well
let band = abs(v(vpw) - target) gt 0.025
let index = vector(length(time))
let window = (time ge $&t_clk_s) and (time lt $&t_bias_off_s)
let last = vecmax(band*window*index)
if band[last+1] > 0 or last eq 0
  echo "Error: the well never settled after the first release"
else
  let first_settle_us = (time[last+1] - $&t_clk_s) * 1e6
  echo "first_settle_us = $&first_settle_us"
end

* clamp after bias_en falls, clock running, then stopped
meas tran vpw_clamped_mv find v(vpw) at=$&t_bias_on_s
let vpw_clamped_mv = vpw_clamped_mv * 1000
echo "vpw_clamped_mv = $&vpw_clamped_mv"
let window = (time ge $&t_bias_off_s) and (time lt $&t_clk_restart_s)
let clamp_current = abs(@m.xbias.xclamp.xclamp.msky130_fd_pr__nfet_g5v0d10v5[id])
let clamp_peak_ua = vecmax(clamp_current*window) * 1e6
echo "clamp_peak_ua = $&clamp_peak_ua"
meas tran clamp_fall_ns trig v(bias_en) val=0.8 fall=1 targ v(vpw) val=-0.025 rise=1 from=$&t_bias_off_s
let clamp_fall_ns = clamp_fall_ns * 1e9
echo "clamp_fall_ns = $&clamp_fall_ns"

* band of the clamped well, clock running and then stopped
* The band starts 100 ns after the fall, once the clamp has pulled the well in, and ends when the clock restarts.
meas tran clamp_rel_clamped_v max v(clamp_rel) from=$&t_clamped_s to=$&t_clk_restart_s
if clamp_rel_clamped_v gt 0.5
  echo "Error: the clamp opened while bias_en was low or the clock was stopped"
  quit 1
end
let window = (time ge $&t_clamped_s) and (time le $&t_clk_restart_s)
if mean(window)*length(window) < 100
  echo "Error: too few time points in the clamped window"
  quit 1
end
let clamped_vpw_max_mv = vecmax(v(vpw)*window - 10*(1 - window)) * 1000
let clamped_vpw_min_mv = -vecmax(-v(vpw)*window - 10*(1 - window)) * 1000
echo "clamped_vpw_max_mv = $&clamped_vpw_max_mv"
echo "clamped_vpw_min_mv = $&clamped_vpw_min_mv"

* bias_en rising with the clock stopped must leave the clamp closed
meas tran clamp_rel_stopped_v max v(clamp_rel) from=$&t_bias_on_s to=$&t_clk_restart_s
echo "clamp_rel_stopped_v = $&clamp_rel_stopped_v"
if clamp_rel_stopped_v gt 0.5
  echo "Error: the clamp was released with the clock stopped"
end

* settle again after the clock restarts
let window = time ge $&t_clk_restart_s
let last = vecmax(band*window*index)
let final = length(time) - 1
if band[final] > 0
  echo "Error: the well is outside its band at the end of the run"
else
  let restart_settle_us = (time[last+1] - $&t_clk_restart_s) * 1e6
  echo "restart_settle_us = $&restart_settle_us"
end
rusage totalcputime
.endc

* The include reads nets as v(name), which a control vector of the same name would shadow, so no vector above is named after a net.
.include bound_powerup.spice

.control
* forward bias of the pump and comparator junctions, over the run and while clamped
* Check the include's own variable first, because a missing vector is only a warning in a control block.
if $?junction_worst eq 0
  echo "Error: the junction bound did not run"
  quit 1
end
if junction_peak lt -1
  echo "Error: the junction bound holds no junction"
  quit 1
end
let pump_forward_v = vecmax(junction_forward)
echo "pump_forward_v = $&pump_forward_v"
let index = vector(length(time))
let peak_index = vecmax((junction_forward ge pump_forward_v)*index)
let pump_forward_time_us = time[peak_index] * 1e6
echo "pump_forward_time_us = $&pump_forward_time_us"
* The clamped figure starts at the fall itself, so it holds the stroke that was under way.
let window = (time ge $&t_bias_off_s) and (time le $&t_clk_restart_s)
let pump_forward_clamped_v = vecmax(junction_forward*window - 10*(1 - window))
echo "pump_forward_clamped_v = $&pump_forward_clamped_v"
.endc
.end
