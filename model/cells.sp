* One-cell hold and read currents against the well

.include header.spice
.include cells.spice
.include options.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* well, swept by the control section
vwell well 0 0

* dosed cell in replica hold, supply and both bitlines on one line
* Each port has its own ammeter, so the pull-up, access and junction parts can be told apart.
xdosed dosed_bl dosed_blb vss dosed_q dosed_qb dosed_vdda vdd dosed_vss dosed_vpw gw_bitcell
vdosed_bl vdd dosed_bl 0
vdosed_blb vdd dosed_blb 0
vdosed_vdda vdd dosed_vdda 0
vdosed_vss dosed_vss 0 0
vdosed_vpw well dosed_vpw 0
.nodeset v(dosed_q)=0 v(dosed_qb)={vdd}
.include dose_model_dosed.spice

* undosed cell in the same hold
xundosed undosed_bl undosed_blb vss undosed_q undosed_qb undosed_vdda vdd undosed_vss undosed_vpw gw_bitcell
vundosed_bl vdd undosed_bl 0
vundosed_blb vdd undosed_blb 0
vundosed_vdda vdd undosed_vdda 0
vundosed_vss undosed_vss 0 0
vundosed_vpw well undosed_vpw 0
.nodeset v(undosed_q)=0 v(undosed_qb)={vdd}

* reference cell, its p-well at vss as in the replica
xreference reference_line reference_line vss reference_q reference_qb reference_line vdd vss vss gw_refcell
vreference vdd reference_line 0
.nodeset v(reference_q)=0 v(reference_qb)={vdd}

* dosed cell read with its word line high and both bitlines at vdd
xread read_bl read_blb vdd read_q read_qb vdd vdd vss read_vpw gw_bitcell
vread_bl vdd read_bl 0
vread_blb vdd read_blb 0
vread_vpw well read_vpw 0
.nodeset v(read_q)=0.1 v(read_qb)={vdd}
.include dose_model_read.spice

.control
set num_threads=1

* sweep the well at both dose levels of the overlay
* The undosed and reference cells carry no overlay, so both passes give them.
alterparam edge_dvt = $&dose_low
reset
dc vwell 0 -0.6 -0.05
wrdata cells_low.txt i(vdosed_bl) i(vdosed_blb) i(vdosed_vdda) i(vdosed_vss) i(vdosed_vpw) i(vundosed_bl) i(vundosed_blb) i(vundosed_vdda) i(vundosed_vss) i(vundosed_vpw) i(vreference) i(vread_bl) v(dosed_q) v(dosed_qb) v(undosed_q) v(undosed_qb) v(reference_q) v(reference_qb) v(read_q) v(read_qb)
echo "cells: lower dose written"
alterparam edge_dvt = $&dose_high
reset
dc vwell 0 -0.6 -0.05
wrdata cells_high.txt i(vdosed_bl) i(vdosed_blb) i(vdosed_vdda) i(vdosed_vss) i(vdosed_vpw) i(vundosed_bl) i(vundosed_blb) i(vundosed_vdda) i(vundosed_vss) i(vundosed_vpw) i(vreference) i(vread_bl) v(dosed_q) v(dosed_qb) v(undosed_q) v(undosed_qb) v(reference_q) v(reference_qb) v(read_q) v(read_qb)
echo "cells: higher dose written"
rusage totalcputime
.endc

.end
