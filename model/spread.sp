* Cell hold currents under mismatch

.include header.spice
.include cells.spice
.include options.spice

* switch on the kit's mismatch draws, one a device instance
.param MC_MM_SWITCH=1

* supplies and the well at the window code
vsupply vdd 0 {vdd}
vground vss 0 0
vwell well 0 {-0.1-window_code*0.5/15}

* sixteen dosed cells in replica hold, each through its own ammeter
vcell0 vdd cell_supply0 0
xcell0 cell_supply0 cell_supply0 vss cell_q0 cell_qb0 cell_supply0 vdd vss cell_well0 gw_bitcell
vcell_well0 well cell_well0 0
.nodeset v(cell_q0)=0 v(cell_qb0)={vdd}
vcell1 vdd cell_supply1 0
xcell1 cell_supply1 cell_supply1 vss cell_q1 cell_qb1 cell_supply1 vdd vss cell_well1 gw_bitcell
vcell_well1 well cell_well1 0
.nodeset v(cell_q1)=0 v(cell_qb1)={vdd}
vcell2 vdd cell_supply2 0
xcell2 cell_supply2 cell_supply2 vss cell_q2 cell_qb2 cell_supply2 vdd vss cell_well2 gw_bitcell
vcell_well2 well cell_well2 0
.nodeset v(cell_q2)=0 v(cell_qb2)={vdd}
vcell3 vdd cell_supply3 0
xcell3 cell_supply3 cell_supply3 vss cell_q3 cell_qb3 cell_supply3 vdd vss cell_well3 gw_bitcell
vcell_well3 well cell_well3 0
.nodeset v(cell_q3)=0 v(cell_qb3)={vdd}
vcell4 vdd cell_supply4 0
xcell4 cell_supply4 cell_supply4 vss cell_q4 cell_qb4 cell_supply4 vdd vss cell_well4 gw_bitcell
vcell_well4 well cell_well4 0
.nodeset v(cell_q4)=0 v(cell_qb4)={vdd}
vcell5 vdd cell_supply5 0
xcell5 cell_supply5 cell_supply5 vss cell_q5 cell_qb5 cell_supply5 vdd vss cell_well5 gw_bitcell
vcell_well5 well cell_well5 0
.nodeset v(cell_q5)=0 v(cell_qb5)={vdd}
vcell6 vdd cell_supply6 0
xcell6 cell_supply6 cell_supply6 vss cell_q6 cell_qb6 cell_supply6 vdd vss cell_well6 gw_bitcell
vcell_well6 well cell_well6 0
.nodeset v(cell_q6)=0 v(cell_qb6)={vdd}
vcell7 vdd cell_supply7 0
xcell7 cell_supply7 cell_supply7 vss cell_q7 cell_qb7 cell_supply7 vdd vss cell_well7 gw_bitcell
vcell_well7 well cell_well7 0
.nodeset v(cell_q7)=0 v(cell_qb7)={vdd}
vcell8 vdd cell_supply8 0
xcell8 cell_supply8 cell_supply8 vss cell_q8 cell_qb8 cell_supply8 vdd vss cell_well8 gw_bitcell
vcell_well8 well cell_well8 0
.nodeset v(cell_q8)=0 v(cell_qb8)={vdd}
vcell9 vdd cell_supply9 0
xcell9 cell_supply9 cell_supply9 vss cell_q9 cell_qb9 cell_supply9 vdd vss cell_well9 gw_bitcell
vcell_well9 well cell_well9 0
.nodeset v(cell_q9)=0 v(cell_qb9)={vdd}
vcell10 vdd cell_supply10 0
xcell10 cell_supply10 cell_supply10 vss cell_q10 cell_qb10 cell_supply10 vdd vss cell_well10 gw_bitcell
vcell_well10 well cell_well10 0
.nodeset v(cell_q10)=0 v(cell_qb10)={vdd}
vcell11 vdd cell_supply11 0
xcell11 cell_supply11 cell_supply11 vss cell_q11 cell_qb11 cell_supply11 vdd vss cell_well11 gw_bitcell
vcell_well11 well cell_well11 0
.nodeset v(cell_q11)=0 v(cell_qb11)={vdd}
vcell12 vdd cell_supply12 0
xcell12 cell_supply12 cell_supply12 vss cell_q12 cell_qb12 cell_supply12 vdd vss cell_well12 gw_bitcell
vcell_well12 well cell_well12 0
.nodeset v(cell_q12)=0 v(cell_qb12)={vdd}
vcell13 vdd cell_supply13 0
xcell13 cell_supply13 cell_supply13 vss cell_q13 cell_qb13 cell_supply13 vdd vss cell_well13 gw_bitcell
vcell_well13 well cell_well13 0
.nodeset v(cell_q13)=0 v(cell_qb13)={vdd}
vcell14 vdd cell_supply14 0
xcell14 cell_supply14 cell_supply14 vss cell_q14 cell_qb14 cell_supply14 vdd vss cell_well14 gw_bitcell
vcell_well14 well cell_well14 0
.nodeset v(cell_q14)=0 v(cell_qb14)={vdd}
vcell15 vdd cell_supply15 0
xcell15 cell_supply15 cell_supply15 vss cell_q15 cell_qb15 cell_supply15 vdd vss cell_well15 gw_bitcell
vcell_well15 well cell_well15 0
.nodeset v(cell_q15)=0 v(cell_qb15)={vdd}

* twelve reference cells at zero bias
vreference0 vdd reference_supply0 0
xreference0 reference_supply0 reference_supply0 vss reference_q0 reference_qb0 reference_supply0 vdd vss vss gw_refcell
.nodeset v(reference_q0)=0 v(reference_qb0)={vdd}
vreference1 vdd reference_supply1 0
xreference1 reference_supply1 reference_supply1 vss reference_q1 reference_qb1 reference_supply1 vdd vss vss gw_refcell
.nodeset v(reference_q1)=0 v(reference_qb1)={vdd}
vreference2 vdd reference_supply2 0
xreference2 reference_supply2 reference_supply2 vss reference_q2 reference_qb2 reference_supply2 vdd vss vss gw_refcell
.nodeset v(reference_q2)=0 v(reference_qb2)={vdd}
vreference3 vdd reference_supply3 0
xreference3 reference_supply3 reference_supply3 vss reference_q3 reference_qb3 reference_supply3 vdd vss vss gw_refcell
.nodeset v(reference_q3)=0 v(reference_qb3)={vdd}
vreference4 vdd reference_supply4 0
xreference4 reference_supply4 reference_supply4 vss reference_q4 reference_qb4 reference_supply4 vdd vss vss gw_refcell
.nodeset v(reference_q4)=0 v(reference_qb4)={vdd}
vreference5 vdd reference_supply5 0
xreference5 reference_supply5 reference_supply5 vss reference_q5 reference_qb5 reference_supply5 vdd vss vss gw_refcell
.nodeset v(reference_q5)=0 v(reference_qb5)={vdd}
vreference6 vdd reference_supply6 0
xreference6 reference_supply6 reference_supply6 vss reference_q6 reference_qb6 reference_supply6 vdd vss vss gw_refcell
.nodeset v(reference_q6)=0 v(reference_qb6)={vdd}
vreference7 vdd reference_supply7 0
xreference7 reference_supply7 reference_supply7 vss reference_q7 reference_qb7 reference_supply7 vdd vss vss gw_refcell
.nodeset v(reference_q7)=0 v(reference_qb7)={vdd}
vreference8 vdd reference_supply8 0
xreference8 reference_supply8 reference_supply8 vss reference_q8 reference_qb8 reference_supply8 vdd vss vss gw_refcell
.nodeset v(reference_q8)=0 v(reference_qb8)={vdd}
vreference9 vdd reference_supply9 0
xreference9 reference_supply9 reference_supply9 vss reference_q9 reference_qb9 reference_supply9 vdd vss vss gw_refcell
.nodeset v(reference_q9)=0 v(reference_qb9)={vdd}
vreference10 vdd reference_supply10 0
xreference10 reference_supply10 reference_supply10 vss reference_q10 reference_qb10 reference_supply10 vdd vss vss gw_refcell
.nodeset v(reference_q10)=0 v(reference_qb10)={vdd}
vreference11 vdd reference_supply11 0
xreference11 reference_supply11 reference_supply11 vss reference_q11 reference_qb11 reference_supply11 vdd vss vss gw_refcell
.nodeset v(reference_q11)=0 v(reference_qb11)={vdd}

.include dose_droop_cells.spice

.control
set num_threads=1
op
wrdata spread_cells.txt i(vcell0) i(vcell1) i(vcell2) i(vcell3) i(vcell4) i(vcell5) i(vcell6) i(vcell7) i(vcell8) i(vcell9) i(vcell10) i(vcell11) i(vcell12) i(vcell13) i(vcell14) i(vcell15)
wrdata spread_reference.txt i(vreference0) i(vreference1) i(vreference2) i(vreference3) i(vreference4) i(vreference5) i(vreference6) i(vreference7) i(vreference8) i(vreference9) i(vreference10) i(vreference11)
wrdata spread_states.txt v(cell_q0) v(cell_q1) v(cell_q2) v(cell_q3) v(cell_q4) v(cell_q5) v(cell_q6) v(cell_q7) v(cell_q8) v(cell_q9) v(cell_q10) v(cell_q11) v(cell_q12) v(cell_q13) v(cell_q14) v(cell_q15)
echo "spread: written"
rusage totalcputime
.endc

.end
