* Replica window on a held well, calibration timing

.include header.spice
.include cells.spice
.include options.spice
.option klu

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* well at the window code through 10 kohm
vwell well_source 0 {-0.1-window_code*0.5/15}
rwell well_source vpw 10k

* release on a clk rise, sample one clk later, strobe on the window's last edge
venable enable_source 0 pwl(0 0 5n 0 5.1n {vdd})
renable enable_source enable 100
vpre pre_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rpre pre_source rpre_b 100
vsample sample_source 0 pwl(0 0 {t_sample} 0 {t_sample+100p} {vdd})
rsample sample_source sample 100
vstrobe strobe_source 0 pwl(0 0 {t_strobe} 0 {t_strobe+100p} {vdd})
rstrobe strobe_source strobe 100

* replica with its comparator outputs loaded
xreplica rpre_b enable sample strobe leaky resolved vdda vdd vss vpw gw_replica
cleaky leaky vss 5f ; load estimate, calibration logic input and wire
cresolved resolved vss 5f ; as cleaky

* hold rbl at its precharge level when asked
* The 10 kohm keeps the trapezoidal integration from ringing on an ideal source. With hold_ohms at 1e15 the line floats.
vhold vdda hold_node 0
rhold hold_node xreplica.rbl {hold_ohms}

.include replica_states.spice
.include dose_model_window.spice

.control
set num_threads=1
save v(xreplica.rbl) v(xreplica.rref) i(vhold) v(xreplica.xdcmp.droop_gate_rbl) v(xreplica.xdcmp.droop_gate_rref) v(leaky)
tran 1n $&t_stop
wrdata window.txt v(xreplica.rbl) v(xreplica.rref) i(vhold) v(xreplica.xdcmp.droop_gate_rbl) v(xreplica.xdcmp.droop_gate_rref)
echo "window: written"
rusage totalcputime
.endc

.end
