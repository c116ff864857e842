device_voltage, attempt 2
=========================

The row would hold the largest voltage across any 1.8 V device to 1.98 V at codes 0 and 15 at every corner. The settle bench prints it as ``v18_max`` from the include that tools/device_bound.py writes, which bounds each 1.8 V MOSFET by its own terminal pairs and each kit standard cell at its pins.

What changed
------------

The pump's power stage is cross-coupled (see pump_forward_bias, attempt 2). The twelve delay cells and six gates of the old switch timing are gone. The boost capacitors are kicked by buf_2 and inv_2 cells behind two cross-coupled nor2_1 gates. The phase delay chain, the xnor2_1, the xor2_1 and the state flop in front of the stage are unchanged.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - v18_max (V)
     - Worst device and nets
   * - tt
     - 15
     - 2.072
     - the pump's state flop, drive against drive_b
   * - ss
     - 15
     - 1.910
     - the pump's xor2_1, vdd against drive_next (met)
   * - ff
     - 0
     - 2.262
     - the pump's state flop, drive against drive_b
   * - sf
     - 0
     - 2.281
     - the pump's state flop, drive against drive_b
   * - fs
     - 15
     - 1.858
     - gw_ctrl's phase flop, vdd against phase_b (met)
   * - fs
     - 0
     - 1.838
     - the pump's state flop, drive against drive_b (met)

Runs: ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N --out build/pump_a2_C_N`` on commit d080b37, with the bias block on the schematic and the column extracted. tt code 0, ss code 0, ff code 15 and sf code 15 were not run.

What is left
------------

The state flop's outputs still decide the figure at tt, ff and sf. A 0.4 us cut of the ff code 0 deck shows why: after a flop edge, drive read -0.168, +0.107, -0.050 and +0.031 V at successive time points, which is trapezoidal ringing rather than circuit behaviour. The same cut, with the flop's own state also forced and Gear integration, gave 2.071 V, set by gw_cmp's latch node set against vdd, with gw_ctrl's phase flop (2.063 V on phase_q) and the pump's phase delay chain (2.054 V on phase_d) close behind. At a 1.98 V supply the row leaves no room for any pin to pass a rail, and the kit cells of gw_cmp and gw_ctrl pass the rails by 50 to 90 mV in that cut.
