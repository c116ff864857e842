* Macro, 16 words by 16 bits
.include gw_array.spice
.include gw_bias.spice

.subckt gw_macro clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal_en code_in0 code_in1 code_in2 code_in3 bias_en rst_n done cal_fail code_out0 code_out1 code_out2 code_out3
+ vref vdd vdda vss vpw

* control and timing
xctrl clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ code_in0 code_in1 code_in2 code_in3 cal_code0 cal_code1 cal_code2 cal_code3 cal_en bias_en rst_n
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wl_en pre_b iso iso_b wen sae
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ phase clamp_rel code0 code1 code2 code3 vdd vss gw_ctrl

* row drivers
xrow0 pa0 pb0 wl_en wl0 vdd vss gw_rowdrv
xrow1 pa1 pb0 wl_en wl1 vdd vss gw_rowdrv
xrow2 pa2 pb0 wl_en wl2 vdd vss gw_rowdrv
xrow3 pa3 pb0 wl_en wl3 vdd vss gw_rowdrv
xrow4 pa0 pb1 wl_en wl4 vdd vss gw_rowdrv
xrow5 pa1 pb1 wl_en wl5 vdd vss gw_rowdrv
xrow6 pa2 pb1 wl_en wl6 vdd vss gw_rowdrv
xrow7 pa3 pb1 wl_en wl7 vdd vss gw_rowdrv
xrow8 pa0 pb2 wl_en wl8 vdd vss gw_rowdrv
xrow9 pa1 pb2 wl_en wl9 vdd vss gw_rowdrv
xrow10 pa2 pb2 wl_en wl10 vdd vss gw_rowdrv
xrow11 pa3 pb2 wl_en wl11 vdd vss gw_rowdrv
xrow12 pa0 pb3 wl_en wl12 vdd vss gw_rowdrv
xrow13 pa1 pb3 wl_en wl13 vdd vss gw_rowdrv
xrow14 pa2 pb3 wl_en wl14 vdd vss gw_rowdrv
xrow15 pa3 pb3 wl_en wl15 vdd vss gw_rowdrv

* word-line wire, 16 columns at 2.5 um on met1
cwire_wl0 wl0 vss 8f
cwire_wl1 wl1 vss 8f
cwire_wl2 wl2 vss 8f
cwire_wl3 wl3 vss 8f
cwire_wl4 wl4 vss 8f
cwire_wl5 wl5 vss 8f
cwire_wl6 wl6 vss 8f
cwire_wl7 wl7 vss 8f
cwire_wl8 wl8 vss 8f
cwire_wl9 wl9 vss 8f
cwire_wl10 wl10 vss 8f
cwire_wl11 wl11 vss 8f
cwire_wl12 wl12 vss 8f
cwire_wl13 wl13 vss 8f
cwire_wl14 wl14 vss 8f
cwire_wl15 wl15 vss 8f

* array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 sae
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdda vdd vss vpw gw_array

* array well junction
* The p-well to deep n-well junction is a capacitor, because the kit's well diode adds numerical current through its near-zero series resistance.
cwell_array vpw vdd 0.27p ; junction estimate, 272 cells of 2.5 by 1.6 um with their edge at 2 V reverse

* well bias
xbias clk phase code0 code1 code2 code3 clamp_rel vref vpw vdd vss gw_bias

* replica
xreplica replica_pre_b replica_enable replica_sample replica_strobe leaky resolved vdda vdd vss vpw gw_replica

* calibration logic, routed kit cells
xcal clk rst_n cal_en clamp_rel leaky resolved cal_code0 cal_code1 cal_code2 cal_code3 done cal_fail
+ replica_pre_b replica_enable replica_sample replica_strobe vdd vss gw_cal

* code readback
xcode_out0 code0 vss vss vdd vdd code_out0 sky130_fd_sc_hd__buf_2
xcode_out1 code1 vss vss vdd vdd code_out1 sky130_fd_sc_hd__buf_2
xcode_out2 code2 vss vss vdd vdd code_out2 sky130_fd_sc_hd__buf_2
xcode_out3 code3 vss vss vdd vdd code_out3 sky130_fd_sc_hd__buf_2
.ends gw_macro
