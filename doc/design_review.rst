Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan. A second reading of the plan later added five calibration and sequencing cases (C1 to C5), a review of the first landed circuit added L1 to L13, and a review of the changed plan added P1 to P5. Every finding below was worked as a concrete case. The table gives the fix and the bench or run that covers it, and says whether that bench exists yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R1
     - high
     - Level shifters, divider switches and the clamp swing between vdd and the well. At ff 1.98 V and code 15 a 1.8 V NMOS there would see 2.58 V from gate to source, and the pump's flying nodes reach 2 vdd minus the well voltage.
     - Every device spanning the vdd and well domains, and every pump switch, is nfet_g5v0d10v5 or pfet_g5v0d10v5.
     - settle bounds every 1.8 V device by its own terminal pairs (see L4). func still bounds only the array nodes it watches. The settle bound is met at tt, ss and fs and above 1.98 V at ff and sf, so the finding stays open in the pending list.
     - yes, open
   * - R2
     - high
     - Hold-leakage ratio at fs, 105 C: channel and edge leakage fall with reverse bias, but drain junction and pull-up leakage do not, so the ratio lands near 0.37 against 0.333.
     - Storage and bitline contacts are minimum shared diffusions, the pull-up stays at L 0.5, and the cell NMOS stay at minimum length.
     - leak at every corner at 105 C, printing the channel, junction and pull-up parts of I(vdda).
     - yes
   * - R3
     - high
     - At ss and fs, -40 C, 16 replica cells droop the bitline by under 1 uV in 1 us, below what gmin and vntol resolve, so no model can agree within 20%.
     - Droop is RBL minus RREF from the sample (10 ns after release in the droop bench, one clk cycle after release in gw_cal and the model), the droop bench runs with gmin 1e-18 and abstol 1e-17, and under 1 mV the transistor figure is the integrated RBL current over C_RBL.
     - The model bench (model/bench.py, row model_droop_agreement at every corner) compares the held-line current of the transistor replica over the window with the model's sum of every path onto rbl where the droop is under 1 mV, and prints the figure at gmin 1e-15 and 1e-18. At ss and fs, -40 C, the error is under 0.1% at both, although the droop itself doubles with gmin (model with schematic block runs, commit 1ae4f9e). The droop bench runs at abstol 1e-17.
     - yes
   * - R4
     - high
     - With the whole array as the pump's load, the settle runs alone take 25 to 38 CPU minutes each and the sign-off needs 61 to 90 minutes on 8 cores.
     - settle loads the bias with the array's well load as two off cell devices with the drawn junction areas of all 256 cells and the p-well capacitance; standby starts at done with the well at target and averages 1 us.
     - Each deck prints its CPU time; the README gives CI's wall time.
     - yes
   * - R5
     - medium
     - A search that tests codes 8, 4 or 12 and so on never tests code 0, so a cold chip is held at code 1, and the search takes 6.9 us.
     - Trials test codes whose lower bits are all ones (7, then 3 or 11, and so on), so four trials resolve 0 to 15.
     - rtl bench (logic/tb/gw_cal_tb.sv) with replicas that pass from each code 0 to 15 and never: every code ends where it passes, four trials take 329 cycles (6.58 us) and the fifth window 391 (7.82 us), from the RTL in Icarus.
     - yes
   * - R6
     - medium
     - With rst_n and bias_en high and no clock yet, the divider lifts an unpumped well by 0.13 to 0.19 V/us into forward bias.
     - The clamp is released only by a clk-clocked flop that has seen bias_en and rst_n high, and closes at once when either falls.
     - powerup (make powerup, outside CI) ramps vref 0.9 us before vdd, starts the clock 5 us after rst_n, drops bias_en while regulating at code 15, stops the clock and raises bias_en again. The well peaks 0.18 V above vss at ss, -40 C and 0.26 V at ff, 105 C, both at 1.62 V, before the clock starts, and the clamp stays closed with the clock stopped (schematic, commit e8f94cd).
     - yes
   * - R7
     - medium
     - An absolute droop threshold fails at ff and sf, 105 C, because the edge devices alone leak about 100 pA at code 15.
     - RREF carries the hold current of reference cells of enclosed-layout NMOS at zero bias, so a pass means hold current under about twice an unirradiated cell (L2, P3).
     - droop at every corner at 105 C. The model sweep of the chosen code is not built yet.
     - partly
   * - R8
     - medium
     - Read-current ratio at fs and ss, -40 C, 1.62 V: the body effect at -0.6 V cuts read current to 0.78 to 0.84 of its zero-bias value.
     - The pull-down is widened to 0.84 um.
     - iread at every corner.
     - yes
   * - R9
     - medium
     - The loop pumps only from above, so at ff 1.98 V code 0 the band runs from target + 4 mV to target - 22.6 mV, against the 25 mV settle band.
     - Both divider legs are built from one unit resistor, the switches are counted in the leg, and the fixed leg is trimmed by half a stroke.
     - settle at every corner, codes 0 and 15, printing the envelope against target.
     - yes
   * - R10
     - medium
     - About 14 stages from clk fall to dout give 11.8 ns of read access at ss, 15% margin.
     - At most 10 stages and 1.2 ns from clk fall to dout.
     - access prints clk fall to dout beside the figure.
     - yes
   * - R11
     - high
     - In the cross-coupled negative pump an output NMOS with its body at the well is forward-biased by about 1.2 V when its flying node swings to -vdd.
     - The output switches keep their bodies at the lower terminal through two body-switch NMOS in their own isolated p-well; the VSS-side switches are PMOS.
     - The output switch closes before its plate falls, with its body on the well, and its gate rides a cross-coupled boost pair (L3, P1). settle prints the largest forward bias of any junction in gw_pump and gw_cmp: 0.147 to 0.188 V at every corner and both codes (commit 04ae28b).
     - yes

Calibration and sequencing cases
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - C1
     - medium
     - At tt 105 C the reference droops only about 3.6 mV in the window. A release step of 3 mV lets a replica pass at 3.7 times the zero-dose leakage, so the search stops a few codes early on every die before any offset scatter.
     - Keep the release step just above the comparator's residual offset, and size the RREF leakers so that leakage plus step equals the twice-zero-dose droop at 105 C. The step is 3.6 mV with its source at vref/8. Auto-zero was not added, because a StrongARM has no linear phase in which to store its offset.
     - Superseded by L2 and P2: the step is gone, and gw_dcmp stores the difference at the sample, one clk cycle after release in gw_cal (10 ns in the droop bench). droop prints both lines and the stored difference.
     - yes
   * - C2
     - high
     - With cal_en high and bias_en low the search runs on a clamped well, every trial is leaky, and cal_fail rises falsely at code 15.
     - The search starts only once the clamp-release flop is set, and restarts if it clears before done.
     - rtl bench with bias_en falling in a wait, in a window and in the fifth window: the search restarts and ends at the right code, from the RTL in Icarus.
     - yes
   * - C3
     - medium
     - RBL has 16 access drains in the well but RREF has none, so pump ripple moves RBL alone by about 2 mV against a reference droop of 3.6 mV.
     - Two of the smallest kit vpp capacitors from RREF to the well (1.55 fF) match RBL's 1.56 fF of junction to the well at tt, -0.6 V.
     - droop_pumped runs one window on the pumped well at tt, 105 C, code 7: the stored difference is 0.27 mV above the held well's, about 0.6 of a code (schematic, first line trim). The model term is not built yet.
     - partly
   * - C4
     - high
     - Stopping clk after release stops the pump while the clamp stays open, and the divider lifts the well past 0 V in about 4 us into forward bias.
     - The pin table requires bias_en low before clk stops, since the clamp closes on bias_en without a clock.
     - powerup stops the clock after bias_en falls and raises bias_en again with the clock stopped. At ss, -40 C and ff, 105 C, both at 1.62 V, the clamp release stays within 1 mV of vss until the clock restarts, and the clamped well within 1.9 mV of vss (schematic, commit e8f94cd).
     - yes
   * - C5
     - medium
     - If the comparator strobe and the logic's capture share one edge, each trial reads the previous decision.
     - gw_dcmp decides on the strobe's rise, within 0.31 to 1.19 ns in the droop runs at tt, ss and ff, and the logic captures leaky one clk later.
     - The rtl bench gives its replica model a 1.2 ns decision delay and starts each latch on the wrong decision, so a capture on the strobe edge fails. cal_trial runs the first trial of the routed gw_cal against the transistor replica and gw_dcmp on the regulated well: at tt, 105 C the droop latch decides 0.65 ns after the strobe rises and the trip latch 0.54 ns after it falls, both captured 20 ns later, and the logic moves from code 7 to code 3 on the pass (schematic, commit 5923149). A whole calibration on transistors has not finished (make calibrate).
     - yes

Review of the first landed circuit
----------------------------------

The landed netlists were read block by block, and the short benches were run at the crossings of the specification's ranges. Each finding below was seen in an ngspice run of the landed schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - L1
     - high
     - At sf, -40 C, 1.62 V the level shifter's output never rises, so the clamp is never released. At tt, ss and ff, -40 C, 1.62 V it cannot fall once the well is at -0.3 V or lower, so the clamp cannot close and no code bit can change.
     - Each latch NMOS reaches the well through a series thick NMOS gated like the pull-up of its side, so the latch is cut off while that pull-up pulls.
     - shift, a row of the project (shifter_flip, at most 3 ns) at every corner at -40 C and 105 C, 1.62 V and 1.98 V, with the well at 0 V and -0.6 V. Every copy flips both ways in all 40 runs, worst 1.90 ns at ss, 105 C, 1.62 V, well at 0 V (schematic, commit 92a8d99).
     - yes
   * - L2
     - high
     - The replica compared access-device leakage with undosed leakers plus a fixed 3.5 mV step, so the search would choose code 4 at tt 105 C against a target of 11, and code 0 at ss and fs 105 C.
     - The replica cells hang their supply and both bitlines on rbl, so the line carries the whole hold current. rref carries twelve reference cells at zero bias. gw_dcmp stores the difference of two preamplifiers at the sample, one clk cycle after release (10 ns in the droop bench), and decides on its change (P2). A trip channel flags a reference that has not moved (P5).
     - droop at every corner at 105 C and at tt, 27 C prints both droops and the stored difference at codes 0, 7 and 15, the chosen and the target code, and resolved. Chosen against target code, with twelve reference cells: tt 7 against 10, ss 7 against 6, ff 10 against 11, sf 15 against 12, fs 5 against 5 (schematic with the drawn cell junctions). Every window at tt, 27 C reads resolved, which is wrong (P5). The chosen code is interpolated between codes 0, 7 and 15 (schematic). The model's search over 200 seeds chooses the target at ff, 105 C (11) but 15 against 12 at sf, 105 C, and its sweep (the model sweep page) gives codes far from the target at 105 C at every corner, because the comparator's residual offset spans several codes there.
     - yes, open
   * - L3
     - high
     - The output-switch body junctions of the pump are forward-biased by 0.55 to 0.82 V while running and by 1.1 V from a cold pump.
     - Both switch gates of each side ride cross-coupled boost pairs, and two cross-coupled nor2_1 gates give phases that never overlap, so the vss switch opens and the output switch closes before the plate falls, and the output switch opens before the vss switch closes. Each flying node carries 32 fF to vss against the kicks of its switches. The output switch body sits on the well.
     - settle prints pump_forward_v at every corner and both codes: 0.147 to 0.188 V against 0.3 V (commit 04ae28b, three recorded attempts). The project's own row pump_forward_bias holds it in CI.
     - yes
   * - L4
     - high
     - At 1.62 V the largest 1.8 V device voltage is 2.00 to 2.08 V, and the well comparator's drains dip to -0.44 V at each strobe. The printed bound paired nodes that share no device.
     - 5.5 fF MIM capacitors hold the comparator drains near vss. tools/device_bound.py bounds every 1.8 V device by its own terminal pairs and every kit cell at its pins.
     - settle prints v18_max from the generated bound, integrating with Gear because the trapezoidal rule rang on kit-cell pins. It is 1.822 to 1.920 V at tt, ss and fs and 2.069 to 2.080 V at ff and sf (commit 04ae28b, three recorded attempts), where gw_cmp's latch nodes and gw_ctrl's phase flop pass the 1.98 V rails by 70 to 100 mV. func keeps its older bound on the array nodes.
     - yes, open
   * - L5
     - medium
     - The pump timed its power switches from a gate chain instead of a cross-coupled stage.
     - The power stage is cross-coupled: each vss-switch gate rides a boost pair restored to vss by a cross-coupled PMOS pair, and each output-switch gate a boost pair restored to vpw by a cross-coupled NMOS pair. The delay chain that timed the switches is gone.
     - Read of gw_pump; settle.
     - yes
   * - L6
     - medium
     - The pump used sky130_fd_sc_hd__dlygate4sd3_1, whose hvt PMOS fails the model's parameter check at ss, -40 C.
     - The pump's delay cells are sky130_fd_sc_hd__dlymetal6s2s_1, as in gw_ctrl.
     - The settle deck of commit 5f65957, switched by hand to ss, -40 C, 1.62 V with resistors and capacitors high, ran 100 ns as a plain ngspice deck with the model check on. It ran to its end with 157 non-fatal warnings of a negative Eta0 on short NMOS, the pump's delay cells among them, and no fatal check. The rebuilt pump of commit 04ae28b, with its edfxbp_1, nor2_1, buf_2 and inv_2 cells, ran 170 ns alone at ss, -40 C, 1.62 V in a plain ngspice deck with the model check on (a deck not kept in the project) and gave no warning.
     - yes
   * - L7
     - medium
     - A step to less reverse bias is lifted only by the divider current, about 0.2 V/us, close to the planned trial waits.
     - The trial waits of the calibration logic are set from the measured step times.
     - codestep steps the code 0 to 15, 15 to 0 and one LSB each way on the bias block with gw_ctrl (make powerup, outside CI). On the final pump and divider at ss, -40 C, 1.62 V, 0 to 15 takes 1.68 us and 15 to 0 takes 4.41 us (0.11 V/us, circuits of commit dcfe683, schematic). gw_cal keeps the planned waits of 1.0, 0.8, 0.4 and 0.2 us, because the fifth-window path already takes 391 of the 400 cycles. At ff, 105 C, 1.62 V the same step takes 2.89 us (0.17 V/us, commit 3aaa4c4), so a four-code step toward 0 V needs about 0.77 us against the 0.8 us wait. Cold it needs about 1.2 us, but there the search ends after its first window. The rtl bench models the steps at the first pump's rates (pump_reruns in signoff/pending).
     - partly
   * - L8
     - margin
     - Ripple at ss, code 0 was 28.2 mV against 30 mV.
     - Two more well capacitors (12.6 pF in all) and the new stroke timing.
     - settle: ripple 9.2 to 14.1 mV at every corner and both codes on the cross-coupled pump with the longer divider resistors (commit 0d95a06).
     - yes
   * - L9
     - margin
     - With the lower dose the hold ratio at ss, 105 C is 0.42, because junction and periphery leakage on the precharged bitlines do not follow the well. The row is judged at the higher dose.
     - The write-enable devices are W 0.5 and the sense tail is L 0.3, which cut the bitline periphery from 0.77 to 0.72 nA on the extracted column. PMOS-only isolation cut it to 0.56 nA but left a sense node low after a read at ss, -40 C, and was taken out. The cell junctions (1.82 nA) keep the ratio at 0.476 or above even with no periphery, so a third at the lower dose also needs shared cell diffusions, which were not tried.
     - leak at ss, 105 C with edge_dvt 0.1 (outside CI): 0.552 on the extracted column and 0.543 on the schematic, against 0.556 and 0.557 before. periphery_leak splits one schematic column's periphery current.
     - yes, open
   * - L10
     - margin
     - CI took 83 minutes before the drawn column, the model and the logic.
     - The macro decks start without an operating point, bypass quiet devices and read standby over 0.6 us; saoff steps at 50 ps; settle solves with KLU at a 1 ns step bound, ends 3.3 us after release and loads the well with the array's junctions as two devices instead of an extracted column; the drawn column's sign-off runs beside the macro's.
     - .ci/run prints its wall time and each run's CPU time. The CI run of commit d167ba4 took 52 min 38 s with five workers, about 230 CPU-minutes of simulation (function 123, settle 44). With the routed calibration logic in standby, the model, the logic and the flow, the CI run of commit 2eb4e3d took 72 min 56 s, over 60 (ci_time in signoff/pending), although func, bldiff and access simulate the macro with gw_cal tied at its done state.
     - yes, open
   * - L11
     - low
     - With KLU the macro's operating point left every cell at q = qb, drawing about 1 mA from vdda.
     - Every macro deck sets all 256 cells by .ic and starts without an operating point. A written row starts from the complement of its first write.
     - func and standby print vdda current at the first clock edge.
     - yes
   * - L12
     - low
     - The leak bench's absolute check on the edge current stopped it at -40 C.
     - The check is relative to the cell's channel current.
     - leak at ss and fs, -40 C, which runs to its end. The ratios there (0.66 and 0.67) sit at the simulator's floor, where gmin across every junction carries most of the 6 pA of I(vdda).
     - yes
   * - L13
     - low
     - The settle bench drove the pump phase from a bench pulse.
     - settle carries gw_ctrl's own lines for the clock divider, the clamp release and the code mux, and a test holds them equal to gw_ctrl.
     - settle; tests/test_settle_bench.py.
     - yes

After the fixes, iread, leak, saoff, access, settle and droop were run again at the crossings (``make crossings`` and ``benches/crossings.toml``), and read disturb and write with 30 mismatch seeds at both well levels (``make cellmargin``). The tables and runs are in the design notes under Crossings. The one miss, settle at ss, -40 C, 1.62 V with resistors and capacitors low, was fixed with longer divider resistors. droop gave no code at that corner, and the open items list it under droop_abstol.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - P1
     - high
     - An output switch gated straight from the opposite flying node sees at most abs(vpw) of drive and conducts only once its own node is 0.8 to 1.1 V below ground.
     - The output switch gate rides a boost pair from vpw to about vpw + vdd, so its drive does not depend on the opposite flying node, and the output switch closes before the plate falls (L5).
     - settle prints the forward bias at codes 0 and 15 (L3).
     - yes
   * - P2
     - high
     - A comparator offset stored during precharge leaves the lines' reset noise and the release step in the decision, against about 1 mV a code near the target.
     - gw_dcmp stores the preamplifier outputs on 50 fF capacitors at the sample, one clk cycle after release (10 ns in the droop bench), and decides on the change since then.
     - droop prints both lines and the stored difference; dcmp_offset gives an offset sigma of 9.6 mV over 22 seeds at tt, 105 C, because the latch offset is divided only by a preamplifier gain of about 6, so it is pending. The model draws that offset, the stored residue and a .noise estimate of about 1.1 mV per seed, and its calibration_yield is 17.5% at ff and 15% at sf, 105 C, against the stretch row's 90% (model bench, commit 1ae4f9e).
     - yes, open
   * - P3
     - high
     - Enclosed-layout reference devices simulated as plain cells would make RREF about 4.3 times an undosed cell on silicon while the bench shows 2.
     - Each reference NMOS is nfet_01v8 at 1.5 um with no dose device, with the drawn cell's junctions, twelve cells on rref.
     - droop prints the undosed and the reference cell current at every corner; gw_replica and gw_refcell carry the sizes.
     - yes
   * - P4
     - medium
     - With the replica cells' supply and both bitlines on rbl, a strap from QB to vss no longer moves any figure, so that planted fault could not be caught.
     - The planted replica fault ties the replica cells' VDDA to vdda instead of rbl (tests/faults/replica_strap.patch), the access-only slip of L2, which removes most of the line current.
     - The fault moves droop_error_pct from 3.7% to 596% at tt, 27 C, and past 100% at ss, ff and sf (model bench on the patched copy, commit 1ae4f9e); signoff's fault entry replica_strap expects model_droop_agreement to fail.
     - yes
   * - P5
     - medium
     - At 27 C and below both lines move by about 0.1 mV, so a search that counts every unclear window as leaky runs five windows and raises cal_fail on every healthy part.
     - When rref has not passed its trip by the end of the first window, gw_cal ends the search at once with done and code 15, and cal_fail stays low.
     - rtl bench cases with an unresolved reference end at code 15 with cal_fail low after 103 cycles (RTL in Icarus). The model's search takes the same exit, and at tt 27 C, ss and fs, -40 C every seed ends that way. The trip itself is still wrong on floating lines at 27 C (replica_resolved_trip in signoff/pending).
     - yes, open

Review of the second landing
----------------------------

The landed netlists, logic, layout and documents were read again block by block, with held-out runs on the whole macro. Four of its findings are worked into the design below. S1 to S5, S7, S10 and S11 (the replica comparator, the reference scaling, the resolved trip, the replica sample, the waits, the model's typed-in parameters, the drawn column's matching and a row on the chosen code) are not yet, and the open items keep their rows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - S6
     - medium
     - With bias_en falling while the clock runs, the pump keeps stroking into the closed clamp, so the well never stays within 10 mV of vss. The power-up bench stopped the clock 0.3 us after the fall and missed it.
     - gw_bias gates the pump's enable with clamp_rel in the vdd domain (xpump_gate), and an and2 with one input tied high on the phase path (xphase_match) keeps the stroke flop's decision margin. clamp_rel falls at once with bias_en, so no stroke starts once the clamp closes.
     - powerup runs the clock 2.2 us after the fall and prints the clamped band and the largest forward bias. Clamped band 0.84 to -0.32 mV at ss, -40 C and 1.32 to -0.01 mV at ff, 105 C, 1.62 V, against 0.83 to -13.35 and 1.28 to -13.08 mV before, forward bias while clamped 0.148 and 0.168 V (schematic, commit 480fe8b). The first stroke after the release at power-up forward-biased xboost_hold_a by 1.13 V at ss and 0.98 V at ff. Both vss-switch kicks are now held high while the clamp is closed, and the largest forward bias of the power-up bench is 0.956 V at ss and 0.632 V at ff, now in the supply ramp (commit 637421f). That and a pump resting over about 0.1 ms at ff, 105 C, which loses out_gate_b's lift, stay open (pump_cold_stroke and pump_rest_decay in the open items). With the gate and the mended idle state of the macro decks, the settle bench's largest forward bias at ss, code 0 moved from 0.188 to 0.223 V, against 0.3 V (CI runs of commits 2eb4e3d and 0451786), and with the kicks held high it is 0.210 V (settle, commit 637421f).
     - yes, open
   * - S8
     - medium
     - gw_cal's clock gate was a latch and an and2 gate, which clock-tree synthesis split, so eight clock buffers before the gate ran after done and drew 8.8 uA of gw_cal's 9.3 uA in done. Standby was 37.96 uA against 40.
     - The kit's integrated clock-gate cell (sky130_fd_sc_hd__dlclkp_1) gates gw_cal's clock at its input, so the clock tree buffers only the gated net.
     - flow: 0 routed violations, worst setup slack 10.81 ns and hold slack 0.202 ns, 4 clock buffers, all on the gated net, against 12 with 8 ungated (commit cb479ae). rtl and rtl-gates: 0 failures and 0 unknown outputs. gw_cal alone draws 0.356 uA in done (tt, 27 C), and standby prints gw_cal's share from its own supply port: 0.361 of 29.61 uA at tt (commit 69ae6b1).
     - yes
   * - S9
     - medium
     - CI took 72 min 56 s. The five function runs held 130 of about 230 CPU-minutes of decks, standby ran alone at the end, and the planted faults took another 15 minutes, most of it the short pull-up's five leak runs one after another.
     - The standby row runs right after the function rows. The leak bench simulates one column of each checkerboard phase and scales the pair by eight (2.2 CPU-seconds a run against 53 to 60). The function run itself stays at about 10.5 CPU-minutes alone at tt and 3.85 GB, because looser integration moved its figures and the kit's model sets the memory (design notes, Function run too long for CI).
     - CI prints its wall time, each deck's CPU time and their total. One .ci/run on a clean clone of commit 0451786 took 20 min 59 s with SIGNOFF PASS for both configurations: 91.3 CPU-minutes of decks, the function runs 626 to 776 CPU-seconds each, standby 355, the ten settle runs 77 to 98, and the planted faults 54 s.
     - yes
   * - S12
     - low
     - Documents contradicted each other and the netlists, several figures named no run, some files cited documents by file name, and the datasheet counted code 15 against a target of 16 as a calibration within one code.
     - The datasheet is rewritten as a user guide with pin polarities, a truth table, timing and electrical tables and absolute maximum ratings, each figure naming its run. The sample instant, the reference count, abstol, the power-up lift and the memory a run holds are corrected where they disagreed with the netlists, documents are cited by title, and the datasheet says that where the leakage is too small to resolve the search holds code 15 and chooses no code.
     - Reading. ctrl_pins gives gw_ctrl's input capacitance, setup and hold (commits 843c59f and 5bd67d4, outside CI).
     - yes
   * - S13
     - high
     - On transistors at tt, 105 C, gw_cal's fixed waits end before a step toward 0 V settles on the array's well load, so the search ends below the passing code.
     - Not built.
     - None recorded.
     - no, open
