* Sense-amplifier input offset of the bit column

.include ../cells/gw_bitcol.spice
.param mc_mm_switch=1

* supplies and well
vsupply vdd 0 {vdd}
vsupplya vdda 0 {vdd}
vground vss 0 0
vwell well 0 0
rwell well vpw 10k

* column with its word lines, precharge and write driver off
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b iso iso_b wen din sae dout vdda vdd vss vpw gw_bitcol
vlow low 0 0
vhigh high 0 {vdd}
rword0 low wl0 200
rword1 low wl1 200
rword2 low wl2 200
rword3 low wl3 200
rword4 low wl4 200
rword5 low wl5 200
rword6 low wl6 200
rword7 low wl7 200
rword8 low wl8 200
rword9 low wl9 200
rword10 low wl10 200
rword11 low wl11 200
rword12 low wl12 200
rword13 low wl13 200
rword14 low wl14 200
rword15 low wl15 200
rpre high pre_b 200
rwen low wen 200
rdin low din 200

* drive the bitlines 50 mV under vdd, split by the differential
* The sources hang from vdd, so the control loop alters offsets only.
vbl bl_drive vdd dc -0.05
vblb blb_drive vdd dc -0.05
rbl bl_drive xcol.bl 1k
rblb blb_drive xcol.blb 1k

* isolate at 0.5 ns and fire at 0.9 ns
viso iso_drive 0 pulse({vdd} 0 0.5n 100p 100p 10n 20n)
viso_b iso_b_drive 0 pulse(0 {vdd} 0.5n 100p 100p 10n 20n)
vsae sae_drive 0 pulse(0 {vdd} 0.9n 100p 100p 10n 20n)
riso iso_drive iso 200
riso_b iso_b_drive iso_b 200
rsae sae_drive sae 100

* load the output
cdout dout 0 10f
xload dout vss vss vdd vdd load_out sky130_fd_sc_hd__buf_1

* start each trial with the output latch at 0 and the cells holding a checkerboard
.ic v(xcol.xdout.data)=0 v(xcol.xdout.data_b)={vdd}
.ic v(xcol.q0)={vdd} v(xcol.q1)=0 v(xcol.q2)={vdd} v(xcol.q3)=0 v(xcol.q4)={vdd} v(xcol.q5)=0 v(xcol.q6)={vdd} v(xcol.q7)=0
.ic v(xcol.q8)={vdd} v(xcol.q9)=0 v(xcol.q10)={vdd} v(xcol.q11)=0 v(xcol.q12)={vdd} v(xcol.q13)=0 v(xcol.q14)={vdd} v(xcol.q15)=0
.ic v(xcol.qb0)=0 v(xcol.qb1)={vdd} v(xcol.qb2)=0 v(xcol.qb3)={vdd} v(xcol.qb4)=0 v(xcol.qb5)={vdd} v(xcol.qb6)=0 v(xcol.qb7)={vdd}
.ic v(xcol.qb8)=0 v(xcol.qb9)={vdd} v(xcol.qb10)=0 v(xcol.qb11)={vdd} v(xcol.qb12)=0 v(xcol.qb13)={vdd} v(xcol.qb14)=0 v(xcol.qb15)={vdd}

.control
save v(dout) v(vdd) v(sae)

* Every trial starts from a fresh operating point. The first two check that
* the ends of the range decide 1 and 0, ten more bisect the range, and the
* last two check that the draw held, 2 mV either side of the result.
* The decision is read 3 ns after sae, well inside the 9 ns that sae stays
* high, because within a few mV of balance the latch idles near 0.7 V for
* over a nanosecond at ss and -40 C, and an early read biases the result to 0.
set low = -0.08
set high = 0.08
let trial = 0
while trial < 14
  if trial eq 0
    let difference = $high
  end
  if trial eq 1
    let difference = $low
  end
  if trial ge 2
    let difference = ($low + $high) / 2
  end
  if trial eq 12
    let difference = ($low + $high) / 2 + 0.002
  end
  if trial eq 13
    let difference = ($low + $high) / 2 - 0.002
  end
  set difference = "$&difference"
  let bl_offset = -0.05 + $difference / 2
  let blb_offset = -0.05 - $difference / 2
  alter vbl dc = $&bl_offset
  alter vblb dc = $&blb_offset
  set trial = "$&trial"

  * sense once
  tran 50p 3.9n
  let last = length(v(dout)) - 1
  let decision = v(dout)[last] gt v(vdd)[last] / 2

  * check the ends and the result
  if $trial eq 0
    if decision eq 0
      echo "Error: +80 mV does not decide 1"
    end
    meas tran sae_rise when v(sae)=0.9 rise=1
    meas tran dout_rise when v(dout)=0.9 rise=1
    let delay_ps = (dout_rise - sae_rise) * 1e12
  end
  if $trial eq 1 or $trial eq 13
    if decision eq 1
      echo "Error: the decision at $difference V is 1"
    end
  end
  if $trial eq 12
    if decision eq 0
      echo "Error: the decision at $difference V is 0"
    end
  end

  * halve the range
  if $trial ge 2 and $trial lt 12
    if decision eq 1
      set high = $difference
    else
      set low = $difference
    end
  end
  let trial = $trial + 1
end

let offset_mv = ($low + $high) / 2 * 1e3
echo "sae_to_dout_ps = $&tran1.delay_ps"
echo "offset_mv = $&offset_mv"
rusage totalcputime
.endc
