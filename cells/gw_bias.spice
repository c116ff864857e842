* Well bias, regulated negative p-well
.subckt gw_bias clk phase code0 code1 code2 code3 clamp_rel vref vpw vdd vss

* shift the code and the release into the well domain
xshift0 code0 bit0 bit0_b vdd vss vpw gw_lvlshift
xshift1 code1 bit1 bit1_b vdd vss vpw gw_lvlshift
xshift2 code2 bit2 bit2_b vdd vss vpw gw_lvlshift
xshift3 code3 bit3 bit3_b vdd vss vpw gw_lvlshift
xshift_clamp clamp_rel released clamp_gate vdd vss vpw gw_lvlshift

* sense the well
xdivider vref tap vpw bit0 bit1 bit2 bit3 gw_divider
xcmp clk tap reference pump_en vdd vss gw_cmp

* match the comparator inputs
* The reference input sees about the tap's source impedance and capacitance, so the strobe kickback, a few hundred millivolts on a bare tap, lands on both inputs alike.
xreference1 vss reference1 vss sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit, six make the tap impedance at mid code
xreference2 reference1 reference2 vss sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xreference3 reference2 reference3 vss sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xreference4 reference3 reference4 vss sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xreference5 reference4 reference5 vss sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xreference6 reference5 reference vss sky130_fd_pr__res_high_po_0p35 l=23.8 ; unit
xtap_cap tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF holds the kickback to a few millivolts
xreference_cap reference vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as xtap_cap

* stroke only while the clamp is released
* clamp_rel is taken ahead of its level shifter, where it falls at once with bias_en or rst_n, so no stroke starts once the clamp begins to close.
* A stroke under way finishes its phase, and the pump rests with one side precharged and the other delivering, as between strokes.
xpump_gate pump_en clamp_rel vss vss vdd vdd pump_run sky130_fd_sc_hd__and2_1 ; one flop enable pin

* delay the phase as the gate delays pump_en
* The pump's flop samples the comparator decision about 0.1 ns before its clock at tt, so the phase passes an equal and2_1 with one input tied high and the margin stays as it was.
xphase_match phase vdd vss vss vdd vdd phase_run sky130_fd_sc_hd__and2_1 ; two gate loads in the pump

* pump and clamp
xpump phase_run pump_run clamp_rel vpw vdd vss gw_pump
xclamp clamp_gate vpw vss gw_clamp

* decouple the well
xdecap1 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; seven plates of 1.8 pF over the array and pump, 12.6 pF in all, which keeps the largest stroke (ss, code 0) near 11 mV
xdecap2 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as xdecap1
xdecap3 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as xdecap1
xdecap4 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as xdecap1
xdecap5 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as xdecap1
xdecap6 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as xdecap1
xdecap7 vpw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as xdecap1

* isolate the well under the bias block
* The junction is a capacitor, because the kit's well diode adds microamps of numerical current through its near-zero series resistance.
cwell vpw vdd 0.11p ; junction estimate, 20 by 20 um of p-well to deep n-well at 2 V reverse

* estimate the wire loads
cwire_tap tap vss 10f ; wire load estimate, divider to comparator over 50 um
cwire_reference reference vss 10f ; wire load estimate, as cwire_tap
cwire_vpw vpw vss 20f ; wire load estimate, well strap from pump to array
cwire_pump_run pump_run vss 2f ; wire load estimate, local route from the gate to the pump
cwire_phase_run phase_run vss 2f ; wire load estimate, as cwire_pump_run

.ends gw_bias
