Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan. A second reading of the plan later added five calibration and sequencing cases (C1 to C5). Every finding below was worked as a concrete case. The table gives the fix and the bench or run that covers it, and says whether that bench exists yet.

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
     - func and settle print a bound on the largest terminal voltage of the 1.8 V devices they watch. Both bounds are still above vdd (settle 2.07 to 2.14 V at tt on the schematic, in the sign-off run of commit 1f2e368), so the finding stays open in the pending list.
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
     - Droop is RBL minus RREF from 10 ns after release, the replica bench runs with gmin and abstol of 1e-18, and under 1 mV the transistor figure is the integrated RBL current over C_RBL.
     - droop bench prints both figures. It runs with gmin 1e-18 but abstol 1e-16, because the dose devices' gate-shift sources stop the time step at 1e-18. The model bench is not built yet.
     - partly
   * - R4
     - high
     - With the whole array as the pump's load, the settle runs alone take 25 to 38 CPU minutes each and the sign-off needs 61 to 90 minutes on 8 cores.
     - settle loads the bias with one real column and the other columns' well load as kit junction diodes; standby starts at done with the well at target and averages 1 us.
     - Each deck prints its CPU time; the README gives CI's wall time.
     - yes
   * - R5
     - medium
     - A search that tests codes 8, 4 or 12 and so on never tests code 0, so a cold chip is held at code 1, and the search takes 6.9 us.
     - Trials test codes whose lower bits are all ones (7, then 3 or 11, and so on), so four trials resolve 0 to 15.
     - rtl bench with replicas that pass from every code; the calibration logic is not built yet.
     - no
   * - R6
     - medium
     - With rst_n and bias_en high and no clock yet, the divider lifts an unpumped well by 0.13 to 0.19 V/us into forward bias.
     - The clamp is released only by a clk-clocked flop that has seen bias_en and rst_n high, and closes at once when either falls.
     - The two-flop release in gw_ctrl is built and run in every macro bench. The power-up bench is not built yet.
     - partly
   * - R7
     - medium
     - An absolute droop threshold fails at ff and sf, 105 C, because the edge devices alone leak about 100 pA at code 15.
     - RREF leaks through 16 edgeless nfet_01v8 of twice the access width at zero bias, so a pass means leakage under twice an unirradiated cell. Comparator gates are counted in both lines.
     - droop bench at ff and sf, 105 C; the model sweep of the chosen code is not built yet.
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
     - settle prints the largest forward bias of any junction in gw_pump. It is 0.68 to 0.72 V while running at tt on the schematic (sign-off run of commit 1f2e368), so the finding stays open in the pending list.
     - yes, open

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
     - droop bench prints the step and the droop from 10 ns after release. The comparator's mismatch offset, the step tap in the macro and the model's systematic shift are not built yet.
     - partly
   * - C2
     - high
     - With cal_en high and bias_en low the search runs on a clamped well, every trial is leaky, and cal_fail rises falsely at code 15.
     - The search starts only once the clamp-release flop is set, and restarts if it clears before done.
     - rtl bench with both bias_en sequences; the calibration logic is not built yet.
     - no
   * - C3
     - medium
     - RBL has 16 access drains in the well but RREF has none, so pump ripple moves RBL alone by about 2 mV against a reference droop of 3.6 mV.
     - Two of the smallest kit vpp capacitors from RREF to the well (1.55 fF) match RBL's 1.56 fF of junction to the well at tt, -0.6 V.
     - droop prints both lines' well capacitance. One replica window on the pumped well, and the residual coupling in the model, are not built yet.
     - partly
   * - C4
     - high
     - Stopping clk after release stops the pump while the clamp stays open, and the divider lifts the well past 0 V in about 4 us into forward bias.
     - The pin table requires bias_en low before clk stops, since the clamp closes on bias_en without a clock.
     - The power-up and clock-stop bench is not built yet.
     - partly
   * - C5
     - medium
     - If the comparator strobe and the logic's capture share one edge, each trial reads the previous decision.
     - gw_dcmp decides on the strobe's rise, within 0.31 to 1.19 ns in the droop runs at tt, ss and ff, and the logic captures leaky one clk later.
     - One trial of the calibration logic with the transistor replica; the calibration logic is not built yet.
     - no
