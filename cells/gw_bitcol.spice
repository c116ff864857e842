* Bit column, 16 cells with periphery
.subckt gw_bitcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b iso iso_b wen din sae dout vdda vdd vss vpw

* store 16 bits
xcell0 bl blb wl0 q0 qb0 vdda vdd vss vpw gw_bitcell
xcell1 bl blb wl1 q1 qb1 vdda vdd vss vpw gw_bitcell
xcell2 bl blb wl2 q2 qb2 vdda vdd vss vpw gw_bitcell
xcell3 bl blb wl3 q3 qb3 vdda vdd vss vpw gw_bitcell
xcell4 bl blb wl4 q4 qb4 vdda vdd vss vpw gw_bitcell
xcell5 bl blb wl5 q5 qb5 vdda vdd vss vpw gw_bitcell
xcell6 bl blb wl6 q6 qb6 vdda vdd vss vpw gw_bitcell
xcell7 bl blb wl7 q7 qb7 vdda vdd vss vpw gw_bitcell
xcell8 bl blb wl8 q8 qb8 vdda vdd vss vpw gw_bitcell
xcell9 bl blb wl9 q9 qb9 vdda vdd vss vpw gw_bitcell
xcell10 bl blb wl10 q10 qb10 vdda vdd vss vpw gw_bitcell
xcell11 bl blb wl11 q11 qb11 vdda vdd vss vpw gw_bitcell
xcell12 bl blb wl12 q12 qb12 vdda vdd vss vpw gw_bitcell
xcell13 bl blb wl13 q13 qb13 vdda vdd vss vpw gw_bitcell
xcell14 bl blb wl14 q14 qb14 vdda vdd vss vpw gw_bitcell
xcell15 bl blb wl15 q15 qb15 vdda vdd vss vpw gw_bitcell

* restore and write the bitlines
xpre bl blb pre_b vdda vdd gw_pre
xwdrv bl blb wen din vdd vss gw_wdrv

* sense and hold the data
xiso bl blb sa sab iso iso_b vdd vss gw_iso
xsa sa sab sae vdd vss gw_sa
xdout sa sab sae dout vdd vss gw_dout

.ends gw_bitcol
