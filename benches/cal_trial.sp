* First calibration trial on transistors
.include ../cells/gw_bias.spice
.include ../cells/gw_replica.spice
.include ../cells/gw_cal.spice
.include cal_harness.spice

.save v(xreplica.xdcmp.rbl_won) v(xreplica.xdcmp.rref_won) v(xreplica.xdcmp.rref_past) v(xreplica.xdcmp.rref_short)

.control
set num_threads=1

* release, the first wait, the window and the capture
tran 1n 2.4u

* window edges set by the logic
meas tran t_clamp when v(clamp_rel)=0.9 rise=1
meas tran t_release when v(replica_pre_b)=0.9 rise=1 from=t_clamp
meas tran t_sample when v(replica_sample)=0.9 rise=1 from=t_release
meas tran t_strobe when v(replica_strobe)=0.9 rise=1 from=t_release
meas tran t_strobe_fall when v(replica_strobe)=0.9 fall=1 from=t_strobe
let wait_ns = (t_release - t_clamp)*1e9
let sample_ns = (t_sample - t_release)*1e9
let window_ns = (t_strobe - t_release)*1e9
let strobe_high_ns = (t_strobe_fall - t_strobe)*1e9
echo "first_wait_ns = $&wait_ns"
echo "sample_after_release_ns = $&sample_ns"
echo "window_ns = $&window_ns"
echo "strobe_high_ns = $&strobe_high_ns"

* droop and trip decisions after their strobe edges
let droop_fired = max(v(xreplica.xdcmp.rbl_won), v(xreplica.xdcmp.rref_won))
let trip_fired = max(v(xreplica.xdcmp.rref_past), v(xreplica.xdcmp.rref_short))
meas tran t_droop when droop_fired=0.9 rise=1 from=t_strobe
meas tran t_trip when trip_fired=0.9 rise=1 from=t_strobe_fall
let droop_decision_ns = (t_droop - t_strobe)*1e9
let trip_decision_ns = (t_trip - t_strobe_fall)*1e9
echo "droop_decision_ns = $&droop_decision_ns"
echo "trip_decision_ns = $&trip_decision_ns"

* decisions and the code that the logic took from them
meas tran leaky_level find v(leaky) at={t_strobe+19n}
meas tran resolved_level find v(resolved) at={t_strobe_fall+19n}
meas tran rbl_start find v(xreplica.rbl) at=t_sample
meas tran rbl_end find v(xreplica.rbl) at=t_strobe
meas tran rref_start find v(xreplica.rref) at=t_sample
meas tran rref_end find v(xreplica.rref) at=t_strobe
let rbl_mv = 1000*(rbl_start - rbl_end)
let rref_mv = 1000*(rref_start - rref_end)
echo "rbl_droop_mv = $&rbl_mv"
echo "rref_droop_mv = $&rref_mv"
let supply = v(clamp_rel)[length(v(clamp_rel))-1]
let leaky = leaky_level/supply
let resolved = resolved_level/supply
echo "leaky = $&leaky"
echo "resolved = $&resolved"
let final = length(time)-1
let code = 0
let level = v(cal_code0)[final]/supply
if level > 0.8
  let code = code + 1
else
  if level > 0.2
    echo "Error: code bit 0 is neither high nor low"
    quit 1
  end
end
let level = v(cal_code1)[final]/supply
if level > 0.8
  let code = code + 2
else
  if level > 0.2
    echo "Error: code bit 1 is neither high nor low"
    quit 1
  end
end
let level = v(cal_code2)[final]/supply
if level > 0.8
  let code = code + 4
else
  if level > 0.2
    echo "Error: code bit 2 is neither high nor low"
    quit 1
  end
end
let level = v(cal_code3)[final]/supply
if level > 0.8
  let code = code + 8
else
  if level > 0.2
    echo "Error: code bit 3 is neither high nor low"
    quit 1
  end
end
echo "second_trial_code = $&code"
rusage totalcputime
.endc
.end
