device_voltage, attempt 3
=========================

The row would hold the largest voltage across any 1.8 V device to 1.98 V at codes 0 and 15 at every corner. The settle bench prints it as ``v18_max`` from the include that tools/device_bound.py writes, which bounds each 1.8 V MOSFET by its own terminal pairs and each kit standard cell at its pins.

What changed
------------

The pump's state flop is an edfxbp_1 that takes its own Q_N as data and pump_en as enable, which removes the xor2_1 and its drive_next pin. The idle include forces the flop's own state, and the settle bench integrates with Gear, which removes the trapezoidal ringing that set the figure at tt, ff and sf in attempt 2. The same changes are described in pump_forward_bias, attempt 3.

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
     - 1.920
     - gw_ctrl's phase flop, vss against phase_b (met)
   * - tt
     - 0
     - 1.920
     - gw_ctrl's phase flop, vss against phase_b (met)
   * - ss
     - 15
     - 1.892
     - gw_ctrl's phase flop, vdd against phase_b (met)
   * - ss
     - 0
     - 1.889
     - gw_ctrl's phase flop, vdd against phase_b (met)
   * - ff
     - 15
     - 2.074
     - gw_cmp's latch nor2_1, vdd against set
   * - ff
     - 0
     - 2.069
     - gw_cmp's latch nor2_1, vdd against set_b
   * - sf
     - 15
     - 2.080
     - gw_cmp's latch nor2_1, vdd against set_b
   * - sf
     - 0
     - 2.080
     - gw_cmp's latch nor2_1, vdd against set
   * - fs
     - 15
     - 1.842
     - gw_ctrl's phase flop, vss against phase_b (met)
   * - fs
     - 0
     - 1.822
     - gw_ctrl's phase flop, vdd against phase_b (met)

Runs: ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N --out build/pump_a3_C_N`` for each row, on commit 04ae28b, with the bias block on the schematic and the column extracted.

What is left
------------

The row is met at tt, ss and fs and missed at ff and sf by 89 to 100 mV. At those corners the supply is 1.98 V, so the row leaves no room for any pin to pass a rail. The figure there is set by gw_cmp's StrongARM outputs (set, set_b), which dip below vss at each strobe and are read at the latch nor2_1 gates. In a 0.4 us cut of the ff code 0 deck with Gear integration (commit d080b37 with the flop state forced, the phase delay and gw_ctrl as now), gw_ctrl's phase flop (phase_q, 83 mV past vdd) and the pump's phase delay chain (phase_d, 74 mV) pass the rails as well, so the row needs changes to gw_cmp and gw_ctrl and to the pump's phase delay, for example heavier loads or slower edges on every kit net that the bound reads.
