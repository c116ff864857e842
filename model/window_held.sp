* Replica line current with rbl held at its precharge level

.include header.spice
.include cells.spice
.include options.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* well at the window code through 10 kohm
vwell well_source 0 {-0.1-window_code*0.5/15}
rwell well_source vpw 10k

* released lines after the sample, comparator enabled, strobe low
venable enable 0 {vdd}
vpre rpre_b 0 {vdd}
vsample sample 0 {vdd}
vstrobe strobe 0 0

* replica, rbl held at vdda through an ammeter
xreplica rpre_b enable sample strobe leaky resolved vdda vdd vss vpw gw_replica
vhold vdda xreplica.rbl 0
cleaky leaky vss 5f ; load estimate, calibration logic input and wire
cresolved resolved vss 5f ; as cleaky

.include replica_nodesets.spice
.include dose_model_window.spice

.control
set num_threads=1
op
wrdata window_held.txt i(vhold) v(xreplica.q0) v(xreplica.q15) v(xreplica.qb0) v(xreplica.qb15)
echo "window_held: written"
rusage totalcputime
.endc

.end
