* Replica comparator preamplifier noise and gain

.include header.spice
.include cells.spice
.option gmin=1e-15

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* lines at vdda, rbl carrying the test signal
vrbl rbl 0 dc {vdd} ac 1
vrref rref 0 dc {vdd}

* enabled, sampled, latches reset
venable enable 0 {vdd}
vsample sample 0 {vdd}
vstrobe strobe 0 0
xdcmp rbl rref enable sample strobe leaky resolved vdda vdd vss gw_dcmp

.control
set num_threads=1

* gain from rbl to the preamplifier outputs and to the latch gates
ac lin 1 1meg 1meg
let preamp_gain = abs(v(xdcmp.droop_out_rbl) - v(xdcmp.droop_out_rref))
let gate_gain = abs(v(xdcmp.droop_gate_rbl) - v(xdcmp.droop_gate_rref))
echo "preamp_gain = $&preamp_gain"
echo "gate_gain = $&gate_gain"

* output noise of the preamplifier over its band
noise v(xdcmp.droop_out_rbl, xdcmp.droop_out_rref) vrbl dec 20 1k 100g
setplot noise1
wrdata dcmp_noise.txt onoise_spectrum
echo "dcmp_noise: written"
rusage totalcputime
.endc

.end
