* Replica line paths other than the cells

.include header.spice
.include cells.spice
.include options.spice
.include periphery_cell.spice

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

* both lines held a little below vdda, rbl swept
xperiphery rpre_b enable sample strobe leaky resolved vdda vdd vss vpw gw_replica_periphery
vline_offset vdda line_level 0
vrbl line_level xperiphery.rbl 0
vrref vdda xperiphery.rref 0

.control
set num_threads=1
dc vline_offset 0 10m 5m
wrdata periphery.txt i(vrbl) i(vrref)
echo "periphery: written"
rusage totalcputime
.endc

.end
