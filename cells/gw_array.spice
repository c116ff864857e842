* Array of 16 bit columns
.subckt gw_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdda vdd vss vpw

xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din0 sae dout0 vdda vdd vss vpw gw_bitcol
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din1 sae dout1 vdda vdd vss vpw gw_bitcol
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din2 sae dout2 vdda vdd vss vpw gw_bitcol
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din3 sae dout3 vdda vdd vss vpw gw_bitcol
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din4 sae dout4 vdda vdd vss vpw gw_bitcol
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din5 sae dout5 vdda vdd vss vpw gw_bitcol
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din6 sae dout6 vdda vdd vss vpw gw_bitcol
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din7 sae dout7 vdda vdd vss vpw gw_bitcol
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din8 sae dout8 vdda vdd vss vpw gw_bitcol
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din9 sae dout9 vdda vdd vss vpw gw_bitcol
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din10 sae dout10 vdda vdd vss vpw gw_bitcol
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din11 sae dout11 vdda vdd vss vpw gw_bitcol
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din12 sae dout12 vdda vdd vss vpw gw_bitcol
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din13 sae dout13 vdda vdd vss vpw gw_bitcol
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din14 sae dout14 vdda vdd vss vpw gw_bitcol
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din15 sae dout15 vdda vdd vss vpw gw_bitcol

.ends gw_array
