* Pump idle state
* The boost, lift and flying nodes hang on capacitors alone, so an operating point would leave them wherever junction leakage puts them, up to vdd.
* Each bench starts them as the pump's own cycle leaves them with drive low: side a precharged with its vss switch on, side b delivering with its output switch on.
* Connect the ports to the pump's nodes by their hierarchical names, and give the well level that the bench starts from.
.subckt gw_pump_idle drive boost_a boost_b out_gate_a out_gate_b fly_a fly_b well=0
.ic v(drive)=0
.ic v(boost_a)={-vdd}
.ic v(boost_b)=0
.ic v(out_gate_a)={well}
.ic v(out_gate_b)={well+vdd}
.ic v(fly_a)=0
.ic v(fly_b)={well}
.ends gw_pump_idle
