* Replica line capacitances at the window code

.include header.spice
.include cells.spice
.include options.spice

* supplies and well
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vwell well_source 0 {-0.1-window_code*0.5/15}
rwell well_source vpw 10k

* released lines, comparator enabled and holding its sample
venable enable 0 {vdd}
vpre rpre_b 0 {vdd}
vsample sample 0 {vdd}
vstrobe strobe 0 0

* replica with its lines held at vdda through 1 Mohm, which keeps them within a few millivolts at 105 C
xreplica rpre_b enable sample strobe leaky resolved vdda vdd vss vpw gw_replica
rhold_rbl vdda xreplica.rbl 1meg
rhold_rref vdda xreplica.rref 1meg
iprobe_rbl 0 xreplica.rbl dc 0 ac 1
iprobe_rref 0 xreplica.rref dc 0 ac 0

.include replica_nodesets.spice
.include dose_model_window.spice

.control
set num_threads=1

* check the stored states
* KLU is left out because with it the operating point at ss -40 C settled every cell at its metastable
* point, which halves the line capacitance. At ff and sf -40 C the plain solver lands there as well.
op
wrdata line_cap_states.txt v(xreplica.q0) v(xreplica.q15) v(xreplica.reference_q0) v(xreplica.reference_q11) v(xreplica.qb0) v(xreplica.qb15) v(xreplica.reference_qb0) v(xreplica.reference_qb11)

* drive each line in turn with 1 A at 1 MHz
* The capacitance is the imaginary part of the admittance, so the holding resistors drop out.
ac lin 1 1meg 1meg
let c_rbl = imag(1/v(xreplica.rbl))/(2*pi*1e6)
alter iprobe_rbl ac=0
alter iprobe_rref ac=1
ac lin 1 1meg 1meg
let c_rref = imag(1/v(xreplica.rref))/(2*pi*1e6)
let c_rbl = ac1.c_rbl
echo "c_rbl_farads = $&c_rbl"
echo "c_rref_farads = $&c_rref"
rusage totalcputime
.endc

.end
