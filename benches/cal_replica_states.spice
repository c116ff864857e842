* Replica and reference cell states of the calibration benches

.ic v(xreplica.q0)=0 v(xreplica.qb0)=1.5
.ic v(xreplica.q1)=0 v(xreplica.qb1)=1.5
.ic v(xreplica.q2)=0 v(xreplica.qb2)=1.5
.ic v(xreplica.q3)=0 v(xreplica.qb3)=1.5
.ic v(xreplica.q4)=0 v(xreplica.qb4)=1.5
.ic v(xreplica.q5)=0 v(xreplica.qb5)=1.5
.ic v(xreplica.q6)=0 v(xreplica.qb6)=1.5
.ic v(xreplica.q7)=0 v(xreplica.qb7)=1.5
.ic v(xreplica.q8)=0 v(xreplica.qb8)=1.5
.ic v(xreplica.q9)=0 v(xreplica.qb9)=1.5
.ic v(xreplica.q10)=0 v(xreplica.qb10)=1.5
.ic v(xreplica.q11)=0 v(xreplica.qb11)=1.5
.ic v(xreplica.q12)=0 v(xreplica.qb12)=1.5
.ic v(xreplica.q13)=0 v(xreplica.qb13)=1.5
.ic v(xreplica.q14)=0 v(xreplica.qb14)=1.5
.ic v(xreplica.q15)=0 v(xreplica.qb15)=1.5
.ic v(xreplica.reference_q0)=0 v(xreplica.reference_qb0)=1.5
.ic v(xreplica.reference_q1)=0 v(xreplica.reference_qb1)=1.5
.ic v(xreplica.reference_q2)=0 v(xreplica.reference_qb2)=1.5
.ic v(xreplica.reference_q3)=0 v(xreplica.reference_qb3)=1.5
.ic v(xreplica.reference_q4)=0 v(xreplica.reference_qb4)=1.5
.ic v(xreplica.reference_q5)=0 v(xreplica.reference_qb5)=1.5
.ic v(xreplica.reference_q6)=0 v(xreplica.reference_qb6)=1.5
.ic v(xreplica.reference_q7)=0 v(xreplica.reference_qb7)=1.5
.ic v(xreplica.reference_q8)=0 v(xreplica.reference_qb8)=1.5
.ic v(xreplica.reference_q9)=0 v(xreplica.reference_qb9)=1.5
.ic v(xreplica.reference_q10)=0 v(xreplica.reference_qb10)=1.5
.ic v(xreplica.reference_q11)=0 v(xreplica.reference_qb11)=1.5
