* Control, timing and predecode
.subckt gw_ctrl clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ code_in0 code_in1 code_in2 code_in3 cal_code0 cal_code1 cal_code2 cal_code3 cal_en bias_en rst_n
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wl_en pre_b iso iso_b wen sae
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ phase clamp_rel code0 code1 code2 code3 vdd vss

* register the access
xce_reg clk ce vss vss vdd vdd ce_q sky130_fd_sc_hd__dfxtp_1 ; runs every cycle, drives two gates
xgate clk ce vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_4 ; 21 register clocks and the phase gates
xwe_reg gclk we vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1 ; two gate loads
xaddr0_reg gclk addr0 vss vss vdd vdd a0 sky130_fd_sc_hd__dfxtp_1 ; two predecode gates
xaddr1_reg gclk addr1 vss vss vdd vdd a1 sky130_fd_sc_hd__dfxtp_1 ; two predecode gates
xaddr2_reg gclk addr2 vss vss vdd vdd a2 sky130_fd_sc_hd__dfxtp_1 ; two predecode gates
xaddr3_reg gclk addr3 vss vss vdd vdd a3 sky130_fd_sc_hd__dfxtp_1 ; two predecode gates

* register the write data
xdin0_reg gclk din0 vss vss vdd vdd data0 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin1_reg gclk din1 vss vss vdd vdd data1 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin2_reg gclk din2 vss vss vdd vdd data2 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin3_reg gclk din3 vss vss vdd vdd data3 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin4_reg gclk din4 vss vss vdd vdd data4 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin5_reg gclk din5 vss vss vdd vdd data5 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin6_reg gclk din6 vss vss vdd vdd data6 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin7_reg gclk din7 vss vss vdd vdd data7 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin8_reg gclk din8 vss vss vdd vdd data8 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin9_reg gclk din9 vss vss vdd vdd data9 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin10_reg gclk din10 vss vss vdd vdd data10 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin11_reg gclk din11 vss vss vdd vdd data11 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin12_reg gclk din12 vss vss vdd vdd data12 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin13_reg gclk din13 vss vss vdd vdd data13 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin14_reg gclk din14 vss vss vdd vdd data14 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array
xdin15_reg gclk din15 vss vss vdd vdd data15 sky130_fd_sc_hd__dfxtp_2 ; one write driver across the array

* predecode the rows
xpa0 a0 a1 vss vss vdd vdd pa0 sky130_fd_sc_hd__nor2_2 ; four row drivers and the wire
xpa1 a1 a0 vss vss vdd vdd pa1 sky130_fd_sc_hd__nor2b_2 ; as xpa0
xpa2 a0 a1 vss vss vdd vdd pa2 sky130_fd_sc_hd__nor2b_2 ; as xpa0
xpa3 a0 a1 vss vss vdd vdd pa3 sky130_fd_sc_hd__and2_2 ; as xpa0
xpb0 a2 a3 vss vss vdd vdd pb0 sky130_fd_sc_hd__nor2_2 ; as xpa0
xpb1 a3 a2 vss vss vdd vdd pb1 sky130_fd_sc_hd__nor2b_2 ; as xpa0
xpb2 a2 a3 vss vss vdd vdd pb2 sky130_fd_sc_hd__nor2b_2 ; as xpa0
xpb3 a2 a3 vss vss vdd vdd pb3 sky130_fd_sc_hd__and2_2 ; as xpa0

* delay the word line past the predecode
* The chain is made of the same kit cells as the address path, so it tracks the register and predecode delay over corners.
* Long-channel kit delay cells are avoided, because their hvt PMOS model fails its parameter check at ss and -40 C.
xdly0 gclk vss vss vdd vdd gclk_d0 sky130_fd_sc_hd__dlymetal6s2s_1 ; three buffers each
xdly1 gclk_d0 vss vss vdd vdd gclk_d1 sky130_fd_sc_hd__dlymetal6s2s_1 ; as xdly0
xdly2 gclk_d1 vss vss vdd vdd gclk_d2 sky130_fd_sc_hd__dlymetal6s2s_1 ; as xdly0
xdly3 gclk_d2 vss vss vdd vdd gclk_dly sky130_fd_sc_hd__dlymetal6s2s_1 ; as xdly0, keeps 0.2 ns over the predecode at ss

* enable the word lines
* pre_b is an input, so no word line can rise before precharge has been released.
xwl_nand clk gclk_dly pre_b vss vss vdd vdd wl_en_b sky130_fd_sc_hd__nand3_4 ; drives the inverter below
xwl_drv wl_en_b vss vss vdd vdd wl_en sky130_fd_sc_hd__inv_8 ; 16 row drivers at 4 um of gate each and the wire, about 100 fF, inv_12 loaded the NAND too much

* enable the write drivers
xwen_nand clk gclk_dly we_q vss vss vdd vdd wen_b sky130_fd_sc_hd__nand3_2 ; drives the inverter below
xwen_drv wen_b vss vss vdd vdd wen sky130_fd_sc_hd__inv_4 ; 32 write-enable gates and the wire

* isolate the sense amplifiers
* sae_off is an input, so isolation never opens before the sense amplifiers are reset.
* Isolation stays open through idle cycles, so the sense nodes precharge with the bitlines and no latched node holds an isolation PMOS across vdd in hold.
xidle ce_q vss vss vdd vdd idle sky130_fd_sc_hd__inv_1 ; two gate loads
* iso_off = !(sae_off & (clk & gclk | idle)), built from standard-threshold devices
* On clk fall iso_off rises through two PMOS in series. The kit's a32oi_4, whose stack is hvt, took 0.37 ns for that at ss.
xiso_n_sae iso_off sae_off iso_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; opens isolation on clk rise, off the access path
xiso_n_clk iso_mid clk iso_clk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xiso_n_sae
xiso_n_gclk iso_clk gclk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 ; as xiso_n_sae
xiso_n_idle iso_mid idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; idle cycles only, no timing
xiso_p_sae iso_off sae_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; holds isolation off while sae is high
xiso_p_clk iso_off clk iso_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; about 55 fF of taper gates through two in series, and slow enough that iso falls after the word line
xiso_p_gclk iso_off gclk iso_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 ; gclk falls after clk, so it only keeps the node up
xiso_p_idle iso_up idle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; as xiso_p_clk
xiso_drv iso_off vss vss vdd vdd iso sky130_fd_sc_hd__inv_12 ; 32 transmission-gate NMOS and about 170 fF of column wiring
xiso_pre iso_off vss vss vdd vdd iso_on sky130_fd_sc_hd__inv_8 ; taper stage into the iso_b driver
* The iso_b and sae drivers use standard-threshold PMOS, because the kit cells' PMOS is hvt and gives the slow edges at ss, -40 C.
xiso_b_p iso_b iso_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; 32 transmission-gate PMOS and about 200 fF of column wiring, sae waits for it
xiso_b_n iso_b iso_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; opens isolation on clk rise, off the access path

* fire the sense amplifiers on read cycles
* iso_b is the later of the two isolation gates, so sae waits for it and never rises with isolation on.
xread we_q ce_q vss vss vdd vdd read_b sky130_fd_sc_hd__nand2b_1 ; one gate load
xsae_arm clk read_b vss vss vdd vdd sae_arm sky130_fd_sc_hd__nor2_2 ; rises on clk fall ahead of iso_b
xsae_n_arm sae_b sae_arm sae_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; first taper stage, two in series against about 70 fF of driver gate
xsae_n_iso sae_mid iso_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; as xsae_n_arm
xsae_p_arm sae_b sae_arm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; releases sae on clk rise, off the access path
xsae_p_iso sae_b iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; as xsae_p_arm
xsae_p sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; 16 sense tails, 16 output latches and the column wiring, about 330 fF
xsae_n sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; resets the sense amplifiers on clk rise, off the access path
xsae_sense sae vss vss vdd vdd sae_off sky130_fd_sc_hd__inv_1 ; one gate load

* restore the bitlines
* Precharge waits four stages after isolation, which covers the word line falling through its row driver and sae rising.
xpre_clk gclk vss vss vdd vdd gclk_b sky130_fd_sc_hd__inv_1 ; one gate load
xpre_wait0 iso_b vss vss vdd vdd iso_wait0 sky130_fd_sc_hd__inv_1 ; delay stage
xpre_wait1 iso_wait0 vss vss vdd vdd iso_wait1 sky130_fd_sc_hd__inv_1 ; delay stage
xpre_wait2 iso_wait1 vss vss vdd vdd iso_wait2 sky130_fd_sc_hd__inv_1 ; delay stage
xpre_wait3 iso_wait2 vss vss vdd vdd iso_wait sky130_fd_sc_hd__inv_1 ; delay stage
xpre_gate iso_wait idle gclk_b vss vss vdd vdd pre_raw sky130_fd_sc_hd__o21ai_1 ; taper stage, precharge also through idle cycles
xpre_buf pre_raw vss vss vdd vdd pre_raw_b sky130_fd_sc_hd__inv_2 ; taper stage
xpre_drv pre_raw_b vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_8 ; 48 precharge gates and the wire

* divide the clock for the pump
xphase_reg clk phase_b vss vss vdd vdd phase_q phase_b sky130_fd_sc_hd__dfxbp_1 ; toggles every cycle
xphase_drv phase_q vss vss vdd vdd phase sky130_fd_sc_hd__buf_2 ; pump drivers and the wire

* release the well clamp
* Two stages keep the release clear of metastability, because bias_en and rst_n are asynchronous to clk.
xclamp_en bias_en rst_n vss vss vdd vdd clamp_en sky130_fd_sc_hd__and2_1 ; two reset pins
xclamp_sync clk vdd clamp_en vss vss vdd vdd clamp_seen sky130_fd_sc_hd__dfrtp_1 ; one gate load
xclamp_reg clk clamp_seen clamp_en vss vss vdd vdd clamp_rel sky130_fd_sc_hd__dfrtp_1 ; one level shifter

* select the bias code
xcode0 code_in0 cal_code0 cal_en vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1 ; one level shifter
xcode1 code_in1 cal_code1 cal_en vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1 ; one level shifter
xcode2 code_in2 cal_code2 cal_en vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1 ; one level shifter
xcode3 code_in3 cal_code3 cal_en vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1 ; one level shifter

* estimate the wire loads
cwire_pre_b pre_b vss 10f ; wire load estimate, 16 column pitches plus the feed
cwire_iso iso vss 10f ; wire load estimate, as cwire_pre_b
cwire_iso_b iso_b vss 10f ; wire load estimate, as cwire_pre_b
cwire_wen wen vss 10f ; wire load estimate, as cwire_pre_b
cwire_sae sae vss 10f ; wire load estimate, as cwire_pre_b
cwire_wl_en wl_en vss 8f ; wire load estimate, 16 row-driver pitches
cwire_pa0 pa0 vss 5f ; wire load estimate, four row drivers
cwire_pa1 pa1 vss 5f ; wire load estimate, four row drivers
cwire_pa2 pa2 vss 5f ; wire load estimate, four row drivers
cwire_pa3 pa3 vss 5f ; wire load estimate, four row drivers
cwire_pb0 pb0 vss 5f ; wire load estimate, four row drivers
cwire_pb1 pb1 vss 5f ; wire load estimate, four row drivers
cwire_pb2 pb2 vss 5f ; wire load estimate, four row drivers
cwire_pb3 pb3 vss 5f ; wire load estimate, four row drivers
cwire_data0 data0 vss 6f ; wire load estimate, register to its column
cwire_data1 data1 vss 6f ; wire load estimate, register to its column
cwire_data2 data2 vss 6f ; wire load estimate, register to its column
cwire_data3 data3 vss 6f ; wire load estimate, register to its column
cwire_data4 data4 vss 6f ; wire load estimate, register to its column
cwire_data5 data5 vss 6f ; wire load estimate, register to its column
cwire_data6 data6 vss 6f ; wire load estimate, register to its column
cwire_data7 data7 vss 6f ; wire load estimate, register to its column
cwire_data8 data8 vss 6f ; wire load estimate, register to its column
cwire_data9 data9 vss 6f ; wire load estimate, register to its column
cwire_data10 data10 vss 6f ; wire load estimate, register to its column
cwire_data11 data11 vss 6f ; wire load estimate, register to its column
cwire_data12 data12 vss 6f ; wire load estimate, register to its column
cwire_data13 data13 vss 6f ; wire load estimate, register to its column
cwire_data14 data14 vss 6f ; wire load estimate, register to its column
cwire_data15 data15 vss 6f ; wire load estimate, register to its column

.ends gw_ctrl
