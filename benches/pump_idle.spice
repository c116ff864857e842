* Pump idle state
* The boost, lift and flying nodes hang on capacitors alone, so an operating point would leave them wherever junction leakage puts them, up to vdd.
* Each bench starts them as the pump's own cycle leaves them with drive low: side a precharged with its vss switch on, side b delivering with its output switch on.
* A bench that starts with the clamp closed gives armed=0, where both vss-switch kicks are held high and side a's boost node sits at vss.
* Connect the ports to the pump's nodes by their hierarchical names, and give the well level that the bench starts from.
.subckt gw_pump_idle drive drive_b slave slave_b master master_b boost_a boost_b out_gate_a out_gate_b fly_a fly_b
+ open_a open_b kick_out_a kick_out_b kick_ground_a kick_ground_b plate_a plate_b well=0 armed=1

* hold the state flop at drive low, master and slave alike
* The slave and master ports are the kit edfxbp_1's inner nodes a_1591_413#, a_791_264#, a_986_413# and a_1150_159#.
* Forcing drive alone left the flop's own state at drive high, so the first point stepped drive up against the rest.
.ic v(drive)=0
.ic v(drive_b)={vdd}
.ic v(slave)={vdd}
.ic v(slave_b)=0
.ic v(master)={vdd}
.ic v(master_b)=0

* start the phase gates and plate drivers at their levels for drive low
* With the transient started from initial conditions, a kick net left at 0 V steps to vdd at the first
* point and couples that step into its boosted gate. out_gate_b then started at well + 2 vdd, so side b's
* output switch stayed on beside its vss switch at the first strokes and lifted the well by 0.2 V.
.ic v(open_a)=0
.ic v(open_b)={vdd}
.ic v(kick_out_a)=0
.ic v(kick_out_b)={vdd}
.ic v(kick_ground_a)={vdd*(1-armed)}
.ic v(kick_ground_b)={vdd}
.ic v(plate_a)={vdd}
.ic v(plate_b)=0

* start each side in its own phase
.ic v(boost_a)={-vdd*armed}
.ic v(boost_b)=0
.ic v(out_gate_a)={well}
.ic v(out_gate_b)={well+vdd}
.ic v(fly_a)=0
.ic v(fly_b)={well}
.ends gw_pump_idle
