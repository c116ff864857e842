* Macro harness: supplies, static pins, loads

* supplies
vvss vss 0 0
vvdd vdd vss {vdd}
vvdda vdda vss {vdd}
vvref vref_source vss {vref}
rvref vref_source vref 100

* static pins: code at the pins, bias on, reset released
.param code=15 cal_enable=0
vcal_en cal_en_source vss {vdd*cal_enable}
rcal_en cal_en_source cal_en 100
vbias_en bias_en_source vss {vdd}
rbias_en bias_en_source bias_en 100
vrst_n rst_n_source vss {vdd}
rrst_n rst_n_source rst_n 100
vcode_in0 code_in0_source vss {vdd*(floor(code/1)-2*floor(code/2))}
rcode_in0 code_in0_source code_in0 100
vcode_in1 code_in1_source vss {vdd*(floor(code/2)-2*floor(code/4))}
rcode_in1 code_in1_source code_in1 100
vcode_in2 code_in2_source vss {vdd*(floor(code/4)-2*floor(code/8))}
rcode_in2 code_in2_source code_in2 100
vcode_in3 code_in3_source vss {vdd*(floor(code/8)-2*floor(code/16))}
rcode_in3 code_in3_source code_in3 100


* output loads, one buffer input and 10 fF a pin
xload_dout0 dout0 vss vss vdd vdd load_dout0 sky130_fd_sc_hd__buf_1
cload_dout0 dout0 vss 10f
xload_dout1 dout1 vss vss vdd vdd load_dout1 sky130_fd_sc_hd__buf_1
cload_dout1 dout1 vss 10f
xload_dout2 dout2 vss vss vdd vdd load_dout2 sky130_fd_sc_hd__buf_1
cload_dout2 dout2 vss 10f
xload_dout3 dout3 vss vss vdd vdd load_dout3 sky130_fd_sc_hd__buf_1
cload_dout3 dout3 vss 10f
xload_dout4 dout4 vss vss vdd vdd load_dout4 sky130_fd_sc_hd__buf_1
cload_dout4 dout4 vss 10f
xload_dout5 dout5 vss vss vdd vdd load_dout5 sky130_fd_sc_hd__buf_1
cload_dout5 dout5 vss 10f
xload_dout6 dout6 vss vss vdd vdd load_dout6 sky130_fd_sc_hd__buf_1
cload_dout6 dout6 vss 10f
xload_dout7 dout7 vss vss vdd vdd load_dout7 sky130_fd_sc_hd__buf_1
cload_dout7 dout7 vss 10f
xload_dout8 dout8 vss vss vdd vdd load_dout8 sky130_fd_sc_hd__buf_1
cload_dout8 dout8 vss 10f
xload_dout9 dout9 vss vss vdd vdd load_dout9 sky130_fd_sc_hd__buf_1
cload_dout9 dout9 vss 10f
xload_dout10 dout10 vss vss vdd vdd load_dout10 sky130_fd_sc_hd__buf_1
cload_dout10 dout10 vss 10f
xload_dout11 dout11 vss vss vdd vdd load_dout11 sky130_fd_sc_hd__buf_1
cload_dout11 dout11 vss 10f
xload_dout12 dout12 vss vss vdd vdd load_dout12 sky130_fd_sc_hd__buf_1
cload_dout12 dout12 vss 10f
xload_dout13 dout13 vss vss vdd vdd load_dout13 sky130_fd_sc_hd__buf_1
cload_dout13 dout13 vss 10f
xload_dout14 dout14 vss vss vdd vdd load_dout14 sky130_fd_sc_hd__buf_1
cload_dout14 dout14 vss 10f
xload_dout15 dout15 vss vss vdd vdd load_dout15 sky130_fd_sc_hd__buf_1
cload_dout15 dout15 vss 10f
cload_done done vss 10f
cload_cal_fail cal_fail vss 10f
cload_code_out0 code_out0 vss 10f
cload_code_out1 code_out1 vss 10f
cload_code_out2 code_out2 vss 10f
cload_code_out3 code_out3 vss 10f
