* Replica line capacitances

.option gmin=1e-15 klu

* supplies, well at the code 7 target
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vwell well_source 0 -0.333
rwell well_source vpw 10k

* released lines, comparator enabled and holding its sample
venable enable 0 {vdd}
vpre rpre_b 0 {vdd}
vsample sample 0 {vdd}
vstrobe strobe 0 0

* replica with its lines held at vdda through 1 Mohm
* At 100 MHz the lines' reactance is near 13 kohm, so the holding resistors shift the figure by under 0.1%.
xreplica rpre_b enable sample strobe leaky resolved vdda vdd vss vpw gw_replica
rhold_rbl vdda xreplica.rbl 1meg
rhold_rref vdda xreplica.rref 1meg
iprobe_rbl 0 xreplica.rbl dc 0 ac 1
iprobe_rref 0 xreplica.rref dc 0 ac 0
.nodeset v(xreplica.q0)=0 v(xreplica.qb0)=1.5
.nodeset v(xreplica.q1)=0 v(xreplica.qb1)=1.5
.nodeset v(xreplica.q2)=0 v(xreplica.qb2)=1.5
.nodeset v(xreplica.q3)=0 v(xreplica.qb3)=1.5
.nodeset v(xreplica.q4)=0 v(xreplica.qb4)=1.5
.nodeset v(xreplica.q5)=0 v(xreplica.qb5)=1.5
.nodeset v(xreplica.q6)=0 v(xreplica.qb6)=1.5
.nodeset v(xreplica.q7)=0 v(xreplica.qb7)=1.5
.nodeset v(xreplica.q8)=0 v(xreplica.qb8)=1.5
.nodeset v(xreplica.q9)=0 v(xreplica.qb9)=1.5
.nodeset v(xreplica.q10)=0 v(xreplica.qb10)=1.5
.nodeset v(xreplica.q11)=0 v(xreplica.qb11)=1.5
.nodeset v(xreplica.q12)=0 v(xreplica.qb12)=1.5
.nodeset v(xreplica.q13)=0 v(xreplica.qb13)=1.5
.nodeset v(xreplica.q14)=0 v(xreplica.qb14)=1.5
.nodeset v(xreplica.q15)=0 v(xreplica.qb15)=1.5
.nodeset v(xreplica.reference_q0)=0 v(xreplica.reference_qb0)=1.5
.nodeset v(xreplica.reference_q1)=0 v(xreplica.reference_qb1)=1.5
.nodeset v(xreplica.reference_q2)=0 v(xreplica.reference_qb2)=1.5
.nodeset v(xreplica.reference_q3)=0 v(xreplica.reference_qb3)=1.5
.nodeset v(xreplica.reference_q4)=0 v(xreplica.reference_qb4)=1.5
.nodeset v(xreplica.reference_q5)=0 v(xreplica.reference_qb5)=1.5
.nodeset v(xreplica.reference_q6)=0 v(xreplica.reference_qb6)=1.5
.nodeset v(xreplica.reference_q7)=0 v(xreplica.reference_qb7)=1.5
.nodeset v(xreplica.reference_q8)=0 v(xreplica.reference_qb8)=1.5
.nodeset v(xreplica.reference_q9)=0 v(xreplica.reference_qb9)=1.5
.nodeset v(xreplica.reference_q10)=0 v(xreplica.reference_qb10)=1.5
.nodeset v(xreplica.reference_q11)=0 v(xreplica.reference_qb11)=1.5

.control
set num_threads=1

* drive each line in turn with 1 A at 100 MHz
ac lin 1 100meg 100meg
let c_rbl_ff = 1/(2*pi*1e8*abs(v(xreplica.rbl)))*1e15
alter iprobe_rbl ac=0
alter iprobe_rref ac=1
ac lin 1 100meg 100meg
let c_rref_ff = 1/(2*pi*1e8*abs(v(xreplica.rref)))*1e15
let c_rbl_ff = ac1.c_rbl_ff
let mismatch_percent = (c_rbl_ff - c_rref_ff)/c_rref_ff*100
echo "c_rbl_ff = $&c_rbl_ff"
echo "c_rref_ff = $&c_rref_ff"
echo "mismatch_percent = $&mismatch_percent"
rusage totalcputime
.endc

.end
