* Code steps of the regulated well
.include ../cells/gw_ctrl.spice
.include ../cells/gw_bias.spice
.include bias_harness.spice

.param t_rst=0.5u t_up=1.5u t_down=3.8u t_lsb_up=8.3u t_lsb_down=9.3u t_stop=10.3u

* supplies and reference
vvss vss 0 0
vvdd vdd_source vss pwl(0 0 0.1u {vdd})
rvdd vdd_source vdd 1
vvdda vdda_source vss pwl(0 0 0.1u {vdd})
rvdda vdda_source vdda 1
vvref vref_source vss pwl(0 0 0.1u {vref})
rvref vref_source vref 100

* reset released with the clock running
vrst_n rst_n_source vss pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
rrst_n rst_n_source rst_n 100
vbias_en bias_en_source vss pwl(0 0 0.1u {vdd})
rbias_en bias_en_source bias_en 100
vclk clk_source vss pulse(0 {vdd} 0.2u 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 100
cwire_clk clk vss 5f ; wire load estimate

* codes 0, 15, 0, 1 and 0, each changed between clock edges
* All four bits step together at t_up and t_down; bit 0 alone steps one LSB.
vcode_in0 code_in0_source vss pwl(0 0 {t_up} 0 {t_up+0.1n} {vdd} {t_down} {vdd} {t_down+0.1n} 0 {t_lsb_up} 0 {t_lsb_up+0.1n} {vdd} {t_lsb_down} {vdd} {t_lsb_down+0.1n} 0)
rcode_in0 code_in0_source code_in0 100
vcode_in1 code_in1_source vss pwl(0 0 {t_up} 0 {t_up+0.1n} {vdd} {t_down} {vdd} {t_down+0.1n} 0)
rcode_in1 code_in1_source code_in1 100
vcode_in2 code_in2_source vss pwl(0 0 {t_up} 0 {t_up+0.1n} {vdd} {t_down} {vdd} {t_down+0.1n} 0)
rcode_in2 code_in2_source code_in2 100
vcode_in3 code_in3_source vss pwl(0 0 {t_up} 0 {t_up+0.1n} {vdd} {t_down} {vdd} {t_down+0.1n} 0)
rcode_in3 code_in3_source code_in3 100

.save v(vpw) v(vdd) v(clk) v(code0) v(code3)

.csparam t_up_s={t_up}
.csparam t_down_s={t_down}
.csparam t_lsb_up_s={t_lsb_up}
.csparam t_lsb_down_s={t_lsb_down}
.csparam t_stop_s={t_stop}

.control
set num_threads=1
tran 1n $&t_stop_s
let index = vector(length(time))
let final = length(time) - 1

* time from each step to the last exit from the 25 mV band before the next step
* Steps: 0 to 15, 15 to 0, 0 to 1, 1 to 0.
* A compose list of negative values reads as one expression, so each entry is set apart.
let starts = vector(4)
let ends = vector(4)
let targets = vector(4)
let starts[0] = $&t_up_s
let starts[1] = $&t_down_s
let starts[2] = $&t_lsb_up_s
let starts[3] = $&t_lsb_down_s
let ends[0] = $&t_down_s
let ends[1] = $&t_lsb_up_s
let ends[2] = $&t_lsb_down_s
let ends[3] = $&t_stop_s
let targets[0] = -0.6
let targets[1] = -0.1
let targets[2] = -0.1333
let targets[3] = -0.1
let step = 0
while step < 4
  let start = starts[step]
  let end = ends[step]
  let target = targets[step]
  let window = (time ge start) and (time lt end)
  let band = abs(v(vpw) - target) gt 0.025
  let last = vecmax(band*window*index)
  let inside = window*(1 - band)
  let settled_end = vecmax(inside*index)
  * A well already inside the new band leaves no exit in the window, and the step takes no time.
  if last eq 0
    let step_us = 0
  else
    if band[last+1] > 0 or settled_end lt last
      echo "Error: the well did not settle after step $&step"
    end
    let step_us = (time[last+1] - start) * 1e6
  end
  let high = vecmax(v(vpw)*window - 10*(1 - window))
  let low = -vecmax(-v(vpw)*window - 10*(1 - window))
  if step eq 0
    echo "step_0_to_15_us = $&step_us"
    let overshoot_mv = 1000*(low - target)
    echo "step_0_to_15_low_mv = $&overshoot_mv"
  end
  if step eq 1
    echo "step_15_to_0_us = $&step_us"
    let overshoot_mv = 1000*(high - target)
    echo "step_15_to_0_high_mv = $&overshoot_mv"
  end
  if step eq 2
    echo "step_lsb_down_us = $&step_us"
  end
  if step eq 3
    echo "step_lsb_up_us = $&step_us"
  end
  let step = step + 1
end

* peak well above vss
meas tran vpw_peak_v max v(vpw)
echo "vpw_peak_v = $&vpw_peak_v"
rusage totalcputime
.endc
.end
