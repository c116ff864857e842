* Replica droop over the calibration window

.param t_release=40n t_sample={t_release+10n} t_end={t_release+1u}
.option gmin=1e-18 abstol=1e-17 klu

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* wells at codes 0, 7 and 15
vwell0 well_source0 0 {-0.1-0*0.5/15}
rwell0 well_source0 vpw0 10k
vwell1 well_source1 0 {-0.1-7*0.5/15}
rwell1 well_source1 vpw1 10k
vwell2 well_source2 0 {-0.1-15*0.5/15}
rwell2 well_source2 vpw2 10k

* enable, precharge, store and a half-period strobe
venable enable_source 0 pwl(0 0 5n 0 5.1n {vdd})
renable enable_source enable 100
vpre pre_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rpre pre_source rpre_b 100
vsample sample_source 0 pwl(0 0 {t_sample} 0 {t_sample+100p} {vdd})
rsample sample_source sample 100
vstrobe strobe_source 0 pwl(0 0 {t_end} 0 {t_end+100p} {vdd} {t_end+10n} {vdd} {t_end+10.1n} 0)
rstrobe strobe_source strobe 100

* pace the time steps through the decision
* Its breakpoints hold the step near 50 ps for 15 ns from the strobe rise, so both latches resolve on a fine grid.
vpace pace 0 pulse(0 1m {t_end} 10p 10p 15p 50p 300)
rpace pace 0 1k

* one replica a code
xreplica0 rpre_b enable sample strobe leaky0 resolved0 vdda vdd vss vpw0 gw_replica
cleaky0 leaky0 vss 5f ; load estimate, calibration logic input and wire
cresolved0 resolved0 vss 5f ; as cleaky0
xreplica1 rpre_b enable sample strobe leaky1 resolved1 vdda vdd vss vpw1 gw_replica
cleaky1 leaky1 vss 5f ; load estimate, calibration logic input and wire
cresolved1 resolved1 vss 5f ; as cleaky1
xreplica2 rpre_b enable sample strobe leaky2 resolved2 vdda vdd vss vpw2 gw_replica
cleaky2 leaky2 vss 5f ; load estimate, calibration logic input and wire
cresolved2 resolved2 vss 5f ; as cleaky2

* cell states
.ic v(xreplica0.q0)=0 v(xreplica0.qb0)=1.5
.ic v(xreplica0.reference_q0)=0 v(xreplica0.reference_qb0)=1.5
.ic v(xreplica0.q1)=0 v(xreplica0.qb1)=1.5
.ic v(xreplica0.reference_q1)=0 v(xreplica0.reference_qb1)=1.5
.ic v(xreplica0.q2)=0 v(xreplica0.qb2)=1.5
.ic v(xreplica0.reference_q2)=0 v(xreplica0.reference_qb2)=1.5
.ic v(xreplica0.q3)=0 v(xreplica0.qb3)=1.5
.ic v(xreplica0.reference_q3)=0 v(xreplica0.reference_qb3)=1.5
.ic v(xreplica0.q4)=0 v(xreplica0.qb4)=1.5
.ic v(xreplica0.reference_q4)=0 v(xreplica0.reference_qb4)=1.5
.ic v(xreplica0.q5)=0 v(xreplica0.qb5)=1.5
.ic v(xreplica0.reference_q5)=0 v(xreplica0.reference_qb5)=1.5
.ic v(xreplica0.q6)=0 v(xreplica0.qb6)=1.5
.ic v(xreplica0.reference_q6)=0 v(xreplica0.reference_qb6)=1.5
.ic v(xreplica0.q7)=0 v(xreplica0.qb7)=1.5
.ic v(xreplica0.reference_q7)=0 v(xreplica0.reference_qb7)=1.5
.ic v(xreplica0.reference_q8)=0 v(xreplica0.reference_qb8)=1.5
.ic v(xreplica0.reference_q9)=0 v(xreplica0.reference_qb9)=1.5
.ic v(xreplica0.reference_q10)=0 v(xreplica0.reference_qb10)=1.5
.ic v(xreplica0.reference_q11)=0 v(xreplica0.reference_qb11)=1.5
.ic v(xreplica0.q8)=0 v(xreplica0.qb8)=1.5
.ic v(xreplica0.q9)=0 v(xreplica0.qb9)=1.5
.ic v(xreplica0.q10)=0 v(xreplica0.qb10)=1.5
.ic v(xreplica0.q11)=0 v(xreplica0.qb11)=1.5
.ic v(xreplica0.q12)=0 v(xreplica0.qb12)=1.5
.ic v(xreplica0.q13)=0 v(xreplica0.qb13)=1.5
.ic v(xreplica0.q14)=0 v(xreplica0.qb14)=1.5
.ic v(xreplica0.q15)=0 v(xreplica0.qb15)=1.5
.ic v(xreplica1.q0)=0 v(xreplica1.qb0)=1.5
.ic v(xreplica1.reference_q0)=0 v(xreplica1.reference_qb0)=1.5
.ic v(xreplica1.q1)=0 v(xreplica1.qb1)=1.5
.ic v(xreplica1.reference_q1)=0 v(xreplica1.reference_qb1)=1.5
.ic v(xreplica1.q2)=0 v(xreplica1.qb2)=1.5
.ic v(xreplica1.reference_q2)=0 v(xreplica1.reference_qb2)=1.5
.ic v(xreplica1.q3)=0 v(xreplica1.qb3)=1.5
.ic v(xreplica1.reference_q3)=0 v(xreplica1.reference_qb3)=1.5
.ic v(xreplica1.q4)=0 v(xreplica1.qb4)=1.5
.ic v(xreplica1.reference_q4)=0 v(xreplica1.reference_qb4)=1.5
.ic v(xreplica1.q5)=0 v(xreplica1.qb5)=1.5
.ic v(xreplica1.reference_q5)=0 v(xreplica1.reference_qb5)=1.5
.ic v(xreplica1.q6)=0 v(xreplica1.qb6)=1.5
.ic v(xreplica1.reference_q6)=0 v(xreplica1.reference_qb6)=1.5
.ic v(xreplica1.q7)=0 v(xreplica1.qb7)=1.5
.ic v(xreplica1.reference_q7)=0 v(xreplica1.reference_qb7)=1.5
.ic v(xreplica1.reference_q8)=0 v(xreplica1.reference_qb8)=1.5
.ic v(xreplica1.reference_q9)=0 v(xreplica1.reference_qb9)=1.5
.ic v(xreplica1.reference_q10)=0 v(xreplica1.reference_qb10)=1.5
.ic v(xreplica1.reference_q11)=0 v(xreplica1.reference_qb11)=1.5
.ic v(xreplica1.q8)=0 v(xreplica1.qb8)=1.5
.ic v(xreplica1.q9)=0 v(xreplica1.qb9)=1.5
.ic v(xreplica1.q10)=0 v(xreplica1.qb10)=1.5
.ic v(xreplica1.q11)=0 v(xreplica1.qb11)=1.5
.ic v(xreplica1.q12)=0 v(xreplica1.qb12)=1.5
.ic v(xreplica1.q13)=0 v(xreplica1.qb13)=1.5
.ic v(xreplica1.q14)=0 v(xreplica1.qb14)=1.5
.ic v(xreplica1.q15)=0 v(xreplica1.qb15)=1.5
.ic v(xreplica2.q0)=0 v(xreplica2.qb0)=1.5
.ic v(xreplica2.reference_q0)=0 v(xreplica2.reference_qb0)=1.5
.ic v(xreplica2.q1)=0 v(xreplica2.qb1)=1.5
.ic v(xreplica2.reference_q1)=0 v(xreplica2.reference_qb1)=1.5
.ic v(xreplica2.q2)=0 v(xreplica2.qb2)=1.5
.ic v(xreplica2.reference_q2)=0 v(xreplica2.reference_qb2)=1.5
.ic v(xreplica2.q3)=0 v(xreplica2.qb3)=1.5
.ic v(xreplica2.reference_q3)=0 v(xreplica2.reference_qb3)=1.5
.ic v(xreplica2.q4)=0 v(xreplica2.qb4)=1.5
.ic v(xreplica2.reference_q4)=0 v(xreplica2.reference_qb4)=1.5
.ic v(xreplica2.q5)=0 v(xreplica2.qb5)=1.5
.ic v(xreplica2.reference_q5)=0 v(xreplica2.reference_qb5)=1.5
.ic v(xreplica2.q6)=0 v(xreplica2.qb6)=1.5
.ic v(xreplica2.reference_q6)=0 v(xreplica2.reference_qb6)=1.5
.ic v(xreplica2.q7)=0 v(xreplica2.qb7)=1.5
.ic v(xreplica2.reference_q7)=0 v(xreplica2.reference_qb7)=1.5
.ic v(xreplica2.reference_q8)=0 v(xreplica2.reference_qb8)=1.5
.ic v(xreplica2.reference_q9)=0 v(xreplica2.reference_qb9)=1.5
.ic v(xreplica2.reference_q10)=0 v(xreplica2.reference_qb10)=1.5
.ic v(xreplica2.reference_q11)=0 v(xreplica2.reference_qb11)=1.5
.ic v(xreplica2.q8)=0 v(xreplica2.qb8)=1.5
.ic v(xreplica2.q9)=0 v(xreplica2.qb9)=1.5
.ic v(xreplica2.q10)=0 v(xreplica2.qb10)=1.5
.ic v(xreplica2.q11)=0 v(xreplica2.qb11)=1.5
.ic v(xreplica2.q12)=0 v(xreplica2.qb12)=1.5
.ic v(xreplica2.q13)=0 v(xreplica2.qb13)=1.5
.ic v(xreplica2.q14)=0 v(xreplica2.qb14)=1.5
.ic v(xreplica2.q15)=0 v(xreplica2.qb15)=1.5

* one dosed cell a code, one undosed cell and one reference cell at zero bias, for the target code
* Every cell draws its supply and both bitlines through its own ammeter, as a held cell would.
vcell0 vdd cell_supply0 0
xcell0 cell_supply0 cell_supply0 vss cell_q0 cell_qb0 cell_supply0 vdd vss cell_well0 gw_bitcell
vcell_well0 cell_well_source0 0 {-0.1-0*0.5/15}
rcell_well0 cell_well_source0 cell_well0 10k
.ic v(cell_q0)=0 v(cell_qb0)=1.5
vcell1 vdd cell_supply1 0
xcell1 cell_supply1 cell_supply1 vss cell_q1 cell_qb1 cell_supply1 vdd vss cell_well1 gw_bitcell
vcell_well1 cell_well_source1 0 {-0.1-1*0.5/15}
rcell_well1 cell_well_source1 cell_well1 10k
.ic v(cell_q1)=0 v(cell_qb1)=1.5
vcell2 vdd cell_supply2 0
xcell2 cell_supply2 cell_supply2 vss cell_q2 cell_qb2 cell_supply2 vdd vss cell_well2 gw_bitcell
vcell_well2 cell_well_source2 0 {-0.1-2*0.5/15}
rcell_well2 cell_well_source2 cell_well2 10k
.ic v(cell_q2)=0 v(cell_qb2)=1.5
vcell3 vdd cell_supply3 0
xcell3 cell_supply3 cell_supply3 vss cell_q3 cell_qb3 cell_supply3 vdd vss cell_well3 gw_bitcell
vcell_well3 cell_well_source3 0 {-0.1-3*0.5/15}
rcell_well3 cell_well_source3 cell_well3 10k
.ic v(cell_q3)=0 v(cell_qb3)=1.5
vcell4 vdd cell_supply4 0
xcell4 cell_supply4 cell_supply4 vss cell_q4 cell_qb4 cell_supply4 vdd vss cell_well4 gw_bitcell
vcell_well4 cell_well_source4 0 {-0.1-4*0.5/15}
rcell_well4 cell_well_source4 cell_well4 10k
.ic v(cell_q4)=0 v(cell_qb4)=1.5
vcell5 vdd cell_supply5 0
xcell5 cell_supply5 cell_supply5 vss cell_q5 cell_qb5 cell_supply5 vdd vss cell_well5 gw_bitcell
vcell_well5 cell_well_source5 0 {-0.1-5*0.5/15}
rcell_well5 cell_well_source5 cell_well5 10k
.ic v(cell_q5)=0 v(cell_qb5)=1.5
vcell6 vdd cell_supply6 0
xcell6 cell_supply6 cell_supply6 vss cell_q6 cell_qb6 cell_supply6 vdd vss cell_well6 gw_bitcell
vcell_well6 cell_well_source6 0 {-0.1-6*0.5/15}
rcell_well6 cell_well_source6 cell_well6 10k
.ic v(cell_q6)=0 v(cell_qb6)=1.5
vcell7 vdd cell_supply7 0
xcell7 cell_supply7 cell_supply7 vss cell_q7 cell_qb7 cell_supply7 vdd vss cell_well7 gw_bitcell
vcell_well7 cell_well_source7 0 {-0.1-7*0.5/15}
rcell_well7 cell_well_source7 cell_well7 10k
.ic v(cell_q7)=0 v(cell_qb7)=1.5
vcell8 vdd cell_supply8 0
xcell8 cell_supply8 cell_supply8 vss cell_q8 cell_qb8 cell_supply8 vdd vss cell_well8 gw_bitcell
vcell_well8 cell_well_source8 0 {-0.1-8*0.5/15}
rcell_well8 cell_well_source8 cell_well8 10k
.ic v(cell_q8)=0 v(cell_qb8)=1.5
vcell9 vdd cell_supply9 0
xcell9 cell_supply9 cell_supply9 vss cell_q9 cell_qb9 cell_supply9 vdd vss cell_well9 gw_bitcell
vcell_well9 cell_well_source9 0 {-0.1-9*0.5/15}
rcell_well9 cell_well_source9 cell_well9 10k
.ic v(cell_q9)=0 v(cell_qb9)=1.5
vcell10 vdd cell_supply10 0
xcell10 cell_supply10 cell_supply10 vss cell_q10 cell_qb10 cell_supply10 vdd vss cell_well10 gw_bitcell
vcell_well10 cell_well_source10 0 {-0.1-10*0.5/15}
rcell_well10 cell_well_source10 cell_well10 10k
.ic v(cell_q10)=0 v(cell_qb10)=1.5
vcell11 vdd cell_supply11 0
xcell11 cell_supply11 cell_supply11 vss cell_q11 cell_qb11 cell_supply11 vdd vss cell_well11 gw_bitcell
vcell_well11 cell_well_source11 0 {-0.1-11*0.5/15}
rcell_well11 cell_well_source11 cell_well11 10k
.ic v(cell_q11)=0 v(cell_qb11)=1.5
vcell12 vdd cell_supply12 0
xcell12 cell_supply12 cell_supply12 vss cell_q12 cell_qb12 cell_supply12 vdd vss cell_well12 gw_bitcell
vcell_well12 cell_well_source12 0 {-0.1-12*0.5/15}
rcell_well12 cell_well_source12 cell_well12 10k
.ic v(cell_q12)=0 v(cell_qb12)=1.5
vcell13 vdd cell_supply13 0
xcell13 cell_supply13 cell_supply13 vss cell_q13 cell_qb13 cell_supply13 vdd vss cell_well13 gw_bitcell
vcell_well13 cell_well_source13 0 {-0.1-13*0.5/15}
rcell_well13 cell_well_source13 cell_well13 10k
.ic v(cell_q13)=0 v(cell_qb13)=1.5
vcell14 vdd cell_supply14 0
xcell14 cell_supply14 cell_supply14 vss cell_q14 cell_qb14 cell_supply14 vdd vss cell_well14 gw_bitcell
vcell_well14 cell_well_source14 0 {-0.1-14*0.5/15}
rcell_well14 cell_well_source14 cell_well14 10k
.ic v(cell_q14)=0 v(cell_qb14)=1.5
vcell15 vdd cell_supply15 0
xcell15 cell_supply15 cell_supply15 vss cell_q15 cell_qb15 cell_supply15 vdd vss cell_well15 gw_bitcell
vcell_well15 cell_well_source15 0 {-0.1-15*0.5/15}
rcell_well15 cell_well_source15 cell_well15 10k
.ic v(cell_q15)=0 v(cell_qb15)=1.5
vundosed vdd undosed_supply 0
xundosed undosed_supply undosed_supply vss undosed_q undosed_qb undosed_supply vdd vss vss gw_bitcell
.ic v(undosed_q)=0 v(undosed_qb)=1.5
vreference vdd reference_supply 0
xreference reference_supply reference_supply vss reference_q reference_qb reference_supply vdd vss vss gw_refcell
.ic v(reference_q)=0 v(reference_qb)=1.5

* dose edge devices of the replicas and of the dosed cells
.include dose_droop.spice
.include dose_droop_cells.spice

.control
set num_threads=1

* one window
save v(strobe) v(sample) i(vundosed) i(vreference) i(vcell0) i(vcell1) i(vcell2) i(vcell3) i(vcell4) i(vcell5) i(vcell6) i(vcell7) i(vcell8) i(vcell9) i(vcell10) i(vcell11) i(vcell12) i(vcell13) i(vcell14) i(vcell15)
save v(xreplica0.rbl) v(xreplica0.rref) v(leaky0) v(resolved0)
save v(xreplica0.xdcmp.droop_gate_rbl) v(xreplica0.xdcmp.droop_gate_rref) v(xreplica0.xdcmp.trip_gate_rref) v(xreplica0.xdcmp.trip_gate_held)
save v(xreplica1.rbl) v(xreplica1.rref) v(leaky1) v(resolved1)
save v(xreplica1.xdcmp.droop_gate_rbl) v(xreplica1.xdcmp.droop_gate_rref) v(xreplica1.xdcmp.trip_gate_rref) v(xreplica1.xdcmp.trip_gate_held)
save v(xreplica2.rbl) v(xreplica2.rref) v(leaky2) v(resolved2)
save v(xreplica2.xdcmp.droop_gate_rbl) v(xreplica2.xdcmp.droop_gate_rref) v(xreplica2.xdcmp.trip_gate_rref) v(xreplica2.xdcmp.trip_gate_held)
tran 1n 1.06u
let supply = v(sample)[length(v(sample))-1]

* hold current of each cell, late in the window where the cells are static
meas tran undosed_current avg i(vundosed) from=0.6u to=1u
let cell_undosed_pa = undosed_current*1e12
meas tran reference_current avg i(vreference) from=0.6u to=1u
let reference_ratio = reference_current/undosed_current
meas tran cell_current0 avg i(vcell0) from=0.6u to=1u
let cell_pa_0 = cell_current0*1e12
meas tran cell_current1 avg i(vcell1) from=0.6u to=1u
let cell_pa_1 = cell_current1*1e12
meas tran cell_current2 avg i(vcell2) from=0.6u to=1u
let cell_pa_2 = cell_current2*1e12
meas tran cell_current3 avg i(vcell3) from=0.6u to=1u
let cell_pa_3 = cell_current3*1e12
meas tran cell_current4 avg i(vcell4) from=0.6u to=1u
let cell_pa_4 = cell_current4*1e12
meas tran cell_current5 avg i(vcell5) from=0.6u to=1u
let cell_pa_5 = cell_current5*1e12
meas tran cell_current6 avg i(vcell6) from=0.6u to=1u
let cell_pa_6 = cell_current6*1e12
meas tran cell_current7 avg i(vcell7) from=0.6u to=1u
let cell_pa_7 = cell_current7*1e12
meas tran cell_current8 avg i(vcell8) from=0.6u to=1u
let cell_pa_8 = cell_current8*1e12
meas tran cell_current9 avg i(vcell9) from=0.6u to=1u
let cell_pa_9 = cell_current9*1e12
meas tran cell_current10 avg i(vcell10) from=0.6u to=1u
let cell_pa_10 = cell_current10*1e12
meas tran cell_current11 avg i(vcell11) from=0.6u to=1u
let cell_pa_11 = cell_current11*1e12
meas tran cell_current12 avg i(vcell12) from=0.6u to=1u
let cell_pa_12 = cell_current12*1e12
meas tran cell_current13 avg i(vcell13) from=0.6u to=1u
let cell_pa_13 = cell_current13*1e12
meas tran cell_current14 avg i(vcell14) from=0.6u to=1u
let cell_pa_14 = cell_current14*1e12
meas tran cell_current15 avg i(vcell15) from=0.6u to=1u
let cell_pa_15 = cell_current15*1e12

* droop at code 0
meas tran rbl_start0 find v(xreplica0.rbl) at=50n
meas tran rbl_end0 find v(xreplica0.rbl) at=1.04u
meas tran rref_start0 find v(xreplica0.rref) at=50n
meas tran rref_end0 find v(xreplica0.rref) at=1.04u
let rbl_droop_mv_code0 = (rbl_start0 - rbl_end0)*1e3
let rref_droop_mv_code0 = (rref_start0 - rref_end0)*1e3
let diff_mv_code0 = rbl_droop_mv_code0 - rref_droop_mv_code0
let droop_gate_wave0 = v(xreplica0.xdcmp.droop_gate_rbl)-v(xreplica0.xdcmp.droop_gate_rref)
meas tran droop_gate0 find droop_gate_wave0 at=1.04u
let trip_gate_wave0 = v(xreplica0.xdcmp.trip_gate_rref)-v(xreplica0.xdcmp.trip_gate_held)
meas tran trip_gate0 find trip_gate_wave0 at=1.04u
let gate_mv_code0 = droop_gate0*1e3
let trip_gate_mv_code0 = trip_gate0*1e3
meas tran leaky_level0 find v(leaky0) at=1.048u
meas tran resolved_level0 find v(resolved0) at=1.058u
let leaky_code0 = leaky_level0/supply
let resolved_code0 = resolved_level0/supply
if leaky_code0 > 0.8
  let leaky_code0 = 1
else
  if leaky_code0 < 0.2
    let leaky_code0 = 0
  else
    echo "droop: leaky_code0 is neither high nor low"
    quit 1
  end
end
if resolved_code0 > 0.8
  let resolved_code0 = 1
else
  if resolved_code0 < 0.2
    let resolved_code0 = 0
  else
    echo "droop: resolved_code0 is neither high nor low"
    quit 1
  end
end

* droop at code 7
meas tran rbl_start1 find v(xreplica1.rbl) at=50n
meas tran rbl_end1 find v(xreplica1.rbl) at=1.04u
meas tran rref_start1 find v(xreplica1.rref) at=50n
meas tran rref_end1 find v(xreplica1.rref) at=1.04u
let rbl_droop_mv_code7 = (rbl_start1 - rbl_end1)*1e3
let rref_droop_mv_code7 = (rref_start1 - rref_end1)*1e3
let diff_mv_code7 = rbl_droop_mv_code7 - rref_droop_mv_code7
let droop_gate_wave1 = v(xreplica1.xdcmp.droop_gate_rbl)-v(xreplica1.xdcmp.droop_gate_rref)
meas tran droop_gate1 find droop_gate_wave1 at=1.04u
let trip_gate_wave1 = v(xreplica1.xdcmp.trip_gate_rref)-v(xreplica1.xdcmp.trip_gate_held)
meas tran trip_gate1 find trip_gate_wave1 at=1.04u
let gate_mv_code7 = droop_gate1*1e3
let trip_gate_mv_code7 = trip_gate1*1e3
meas tran leaky_level1 find v(leaky1) at=1.048u
meas tran resolved_level1 find v(resolved1) at=1.058u
let leaky_code7 = leaky_level1/supply
let resolved_code7 = resolved_level1/supply
if leaky_code7 > 0.8
  let leaky_code7 = 1
else
  if leaky_code7 < 0.2
    let leaky_code7 = 0
  else
    echo "droop: leaky_code7 is neither high nor low"
    quit 1
  end
end
if resolved_code7 > 0.8
  let resolved_code7 = 1
else
  if resolved_code7 < 0.2
    let resolved_code7 = 0
  else
    echo "droop: resolved_code7 is neither high nor low"
    quit 1
  end
end

* droop at code 15
meas tran rbl_start2 find v(xreplica2.rbl) at=50n
meas tran rbl_end2 find v(xreplica2.rbl) at=1.04u
meas tran rref_start2 find v(xreplica2.rref) at=50n
meas tran rref_end2 find v(xreplica2.rref) at=1.04u
let rbl_droop_mv_code15 = (rbl_start2 - rbl_end2)*1e3
let rref_droop_mv_code15 = (rref_start2 - rref_end2)*1e3
let diff_mv_code15 = rbl_droop_mv_code15 - rref_droop_mv_code15
let droop_gate_wave2 = v(xreplica2.xdcmp.droop_gate_rbl)-v(xreplica2.xdcmp.droop_gate_rref)
meas tran droop_gate2 find droop_gate_wave2 at=1.04u
let trip_gate_wave2 = v(xreplica2.xdcmp.trip_gate_rref)-v(xreplica2.xdcmp.trip_gate_held)
meas tran trip_gate2 find trip_gate_wave2 at=1.04u
let gate_mv_code15 = droop_gate2*1e3
let trip_gate_mv_code15 = trip_gate2*1e3
meas tran leaky_level2 find v(leaky2) at=1.048u
meas tran resolved_level2 find v(resolved2) at=1.058u
let leaky_code15 = leaky_level2/supply
let resolved_code15 = resolved_level2/supply
if leaky_code15 > 0.8
  let leaky_code15 = 1
else
  if leaky_code15 < 0.2
    let leaky_code15 = 0
  else
    echo "droop: leaky_code15 is neither high nor low"
    quit 1
  end
end
if resolved_code15 > 0.8
  let resolved_code15 = 1
else
  if resolved_code15 < 0.2
    let resolved_code15 = 0
  else
    echo "droop: resolved_code15 is neither high nor low"
    quit 1
  end
end

* figures
echo "cell_undosed_pa = $&cell_undosed_pa"
echo "reference_ratio = $&reference_ratio"
echo "cell_pa_0 = $&cell_pa_0"
echo "cell_pa_1 = $&cell_pa_1"
echo "cell_pa_2 = $&cell_pa_2"
echo "cell_pa_3 = $&cell_pa_3"
echo "cell_pa_4 = $&cell_pa_4"
echo "cell_pa_5 = $&cell_pa_5"
echo "cell_pa_6 = $&cell_pa_6"
echo "cell_pa_7 = $&cell_pa_7"
echo "cell_pa_8 = $&cell_pa_8"
echo "cell_pa_9 = $&cell_pa_9"
echo "cell_pa_10 = $&cell_pa_10"
echo "cell_pa_11 = $&cell_pa_11"
echo "cell_pa_12 = $&cell_pa_12"
echo "cell_pa_13 = $&cell_pa_13"
echo "cell_pa_14 = $&cell_pa_14"
echo "cell_pa_15 = $&cell_pa_15"
echo "rbl_droop_mv_code0 = $&rbl_droop_mv_code0"
echo "rref_droop_mv_code0 = $&rref_droop_mv_code0"
echo "diff_mv_code0 = $&diff_mv_code0"
echo "gate_mv_code0 = $&gate_mv_code0"
echo "trip_gate_mv_code0 = $&trip_gate_mv_code0"
echo "leaky_code0 = $&leaky_code0"
echo "resolved_code0 = $&resolved_code0"
echo "rbl_droop_mv_code7 = $&rbl_droop_mv_code7"
echo "rref_droop_mv_code7 = $&rref_droop_mv_code7"
echo "diff_mv_code7 = $&diff_mv_code7"
echo "gate_mv_code7 = $&gate_mv_code7"
echo "trip_gate_mv_code7 = $&trip_gate_mv_code7"
echo "leaky_code7 = $&leaky_code7"
echo "resolved_code7 = $&resolved_code7"
echo "rbl_droop_mv_code15 = $&rbl_droop_mv_code15"
echo "rref_droop_mv_code15 = $&rref_droop_mv_code15"
echo "diff_mv_code15 = $&diff_mv_code15"
echo "gate_mv_code15 = $&gate_mv_code15"
echo "trip_gate_mv_code15 = $&trip_gate_mv_code15"
echo "leaky_code15 = $&leaky_code15"
echo "resolved_code15 = $&resolved_code15"
rusage totalcputime
.endc

.end
