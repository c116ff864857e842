* Bias harness: control, well bias and the array's well load

* control with its access pins idle
* Only the clock divider, the clamp release and the code mux act here, as in a macro with no access.
xctrl clk vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ code_in0 code_in1 code_in2 code_in3 vss vss vss vss vss bias_en rst_n
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wl_en pre_b iso iso_b wen sae
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ phase clamp_rel code0 code1 code2 code3 vdd vss gw_ctrl

* well bias
xbias clk phase code0 code1 code2 code3 clamp_rel vref vpw vdd vss gw_bias

* well load of the array and the replica, 272 cells of 2.5 by 1.6 um
* The p-well to deep n-well junction is its capacitance, as in the macro. The n+ junctions are off
* cell-sized devices, so the well is clamped by real junctions if it is ever lifted above vss.
cwell_array vpw vdd 0.27p ; junction estimate, 272 cells with their edge at 2 V reverse
xjunction_high vdda vss vdda vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=41.5 pd=443 as=41.5 ps=443 ; high storage node and both bitline contacts a cell, as an off cell device
xjunction_low vss vss vss vpw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=58.1 pd=558 as=58.1 ps=558 ; low storage node and the pull-down sources a cell, as an off cell device
