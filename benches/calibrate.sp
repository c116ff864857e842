* Whole calibration on transistors
.include ../cells/gw_bias.spice
.include ../cells/gw_replica.spice
.include ../cells/gw_cal.spice
.include cal_harness.spice

.control
set num_threads=1

* reset to done, with room for the all-leaky path
tran 1n 8.6u

* release and done
meas tran t_release when v(clamp_rel)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let done_us = (t_done - t_release)*1e6
echo "done_us = $&done_us"

* chosen code, flags and the well at the end
let supply = v(clamp_rel)[length(v(clamp_rel))-1]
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
echo "code = $&code"
let cal_fail = v(cal_fail)[final]/supply
echo "cal_fail = $&cal_fail"
let resolved = v(resolved)[final]/supply
echo "resolved = $&resolved"
meas tran well_end avg v(vpw) from=8.2u to=8.6u
let well_error_mv = 1000*(well_end - (-0.1 - code*0.5/15))
echo "well_error_mv = $&well_error_mv"
rusage totalcputime
.endc
.end
