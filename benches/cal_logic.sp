* Routed calibration logic from reset
.include ../cells/gw_cal.spice

* supplies
vvss vss 0 0
vvdd vdd vss {vdd}

* clock, 50 MHz with real edges
vclk clk_source vss pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 100
cclk clk vss 5f ; wire load estimate

* reset released in the first low phase, every trial passing
vrst rst_source vss pwl(0 0 25n 0 25.1n {vdd})
rrst rst_source rst_n 100
vcal_en cal_en vss {vdd}
vclamp_rel clamp_rel vss {vdd}
vleaky leaky vss 0
vresolved resolved vss {vdd}

* the logic under test, outputs loaded as in its constraints
xcal clk rst_n cal_en clamp_rel leaky resolved code0 code1 code2 code3 done cal_fail
+ replica_pre_b replica_enable replica_sample replica_strobe vdd vss gw_cal
cload0 code0 vss 20f ; output load of the constraints
cload1 code1 vss 20f ; output load of the constraints
cload2 code2 vss 20f ; output load of the constraints
cload3 code3 vss 20f ; output load of the constraints
cload4 done vss 20f ; output load of the constraints
cload5 cal_fail vss 20f ; output load of the constraints
cload6 replica_pre_b vss 20f ; output load of the constraints
cload7 replica_enable vss 20f ; output load of the constraints
cload8 replica_sample vss 20f ; output load of the constraints
cload9 replica_strobe vss 20f ; output load of the constraints

.option klu
.save v(clk) v(vdd) v(code0) v(code1) v(code2) v(code3) v(done) v(cal_fail) v(replica_pre_b)
+ v(replica_enable) v(replica_sample) v(replica_strobe)

.control
set num_threads=1
tran 0.5n 2.2u

* read the code as a number before and after the first trial
let middle = 0.5*v(vdd)[0]
let failed = 0
foreach moment 0.5u 2.15u
  let value = 0
  let weight = 1
  foreach bit code0 code1 code2 code3
    meas tran level find v($bit) at=$moment
    if level gt middle
      let value = value + weight
    end
    let weight = 2*weight
  end
  echo "code at $moment is $&value"
  if $moment eq 0.5u
    let code_start = value
  else
    let code_end = value
  end
end
* Compare with gt, because '>' on a let line redirects its output to a file.
meas tran done_volts find v(done) at=2.15u
meas tran fail_volts find v(cal_fail) at=2.15u
let done_level = done_volts gt middle
let fail_level = fail_volts gt middle

* time the replica controls of the first trial
meas tran enable_rise when v(replica_enable)=$&middle rise=1
meas tran pre_b_rise when v(replica_pre_b)=$&middle rise=1
meas tran sample_rise when v(replica_sample)=$&middle rise=1
meas tran strobe_rise when v(replica_strobe)=$&middle rise=1
meas tran code_step when v(code2)=$&middle fall=1
if enable_rise < 0 or pre_b_rise < 0 or sample_rise < 0 or strobe_rise < 0 or code_step < 0
  echo "cal_logic: a replica control or the code never switched, so no figure is printed"
  let failed = 1
end

if failed = 0
  echo "code_start = $&code_start"
  echo "code_end = $&code_end"
  echo "done_end = $&done_level"
  echo "cal_fail_end = $&fail_level"
  let enable_ns = enable_rise*1e9
  let pre_b_ns = pre_b_rise*1e9
  let sample_ns = sample_rise*1e9
  let strobe_ns = strobe_rise*1e9
  let code_step_ns = code_step*1e9
  echo "enable_rise_ns = $&enable_ns"
  echo "pre_b_rise_ns = $&pre_b_ns"
  echo "sample_rise_ns = $&sample_ns"
  echo "strobe_rise_ns = $&strobe_ns"
  echo "code_step_ns = $&code_step_ns"
end
rusage totalcputime
.endc
.end
