* Clock divider, clamp release and code mux of gw_ctrl

* These are gw_ctrl's own lines for phase, clamp_rel and the code mux, which a test holds equal to the cell. The other thousand devices of gw_ctrl would triple the run.
.subckt gw_ctrl_clock clk code_in0 code_in1 code_in2 code_in3 cal_code0 cal_code1 cal_code2 cal_code3 cal_en bias_en rst_n
+ phase clamp_rel code0 code1 code2 code3 vdd vss
xphase_reg clk phase_b vss vss vdd vdd phase_q phase_b sky130_fd_sc_hd__dfxbp_1 ; toggles every cycle
xphase_drv phase_q vss vss vdd vdd phase sky130_fd_sc_hd__buf_2 ; pump drivers and the wire
xclamp_en bias_en rst_n vss vss vdd vdd clamp_en sky130_fd_sc_hd__and2_1 ; two reset pins
xclamp_sync clk vdd clamp_en vss vss vdd vdd clamp_seen sky130_fd_sc_hd__dfrtp_1 ; one gate load
xclamp_reg clk clamp_seen clamp_en vss vss vdd vdd clamp_rel sky130_fd_sc_hd__dfrtp_1 ; one level shifter
xcode0 code_in0 cal_code0 cal_en vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1 ; one level shifter
xcode1 code_in1 cal_code1 cal_en vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1 ; one level shifter
xcode2 code_in2 cal_code2 cal_en vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1 ; one level shifter
xcode3 code_in3 cal_code3 cal_en vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1 ; one level shifter
.ends gw_ctrl_clock
