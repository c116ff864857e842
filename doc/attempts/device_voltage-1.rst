device_voltage, attempt 1
=========================

The row would hold the largest voltage across any 1.8 V device to 1.98 V at codes 0 and 15 at every corner. The settle bench prints it as ``v18_max`` from the include that tools/device_bound.py writes. It bounds each 1.8 V MOSFET across drain, gate and source, and from body to gate where the gate is driven into accumulation, and each kit standard cell at its pins, each pin against vdd, vss and the other pins of the cell. Reverse bias of the drain and source junctions against the well is printed beside it (``v18_junction_reverse_v``), because the bit-cell NMOS sit at vdd plus abs(vpw) against their well by design.

What changed
------------

gw_cmp carries 5.5 fF MIM capacitors on its drain nodes, which were dipping to -0.44 V at each strobe. The pump's plate drivers are 5 V devices, and the pump's logic nets carry wire-load estimates of 1 to 2 fF.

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
     - 2.077
     - the pump's state flop, drive against drive_b
   * - tt
     - 0
     - 2.063
     - the pump's inv_1 after the plate timing, late_b against late_buf
   * - sf
     - 15
     - 2.301
     - the pump's state flop, drive against drive_b
   * - sf
     - 0
     - 2.289
     - the pump's state flop, drive against drive_b
   * - ff
     - 15
     - 2.300
     - the pump's state flop, drive against drive_b
   * - ss
     - 0
     - 2.116
     - the pump's xor2_1, vdd against drive_next
   * - fs
     - 15
     - 1.861
     - the phase flop, vss against phase_b (met)
   * - ff
     - 0
     - 2.309
     - the pump's inv_1 after the plate timing, late_b against late_buf

Runs: ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N`` for each row, on commit 69fbda6, schematic. ss at code 15 and fs at code 0 were not run. Every device that exceeds the bound is a kit cell in the pump's timing logic, whose pins ring past the rails.

What is left
------------

At ff and sf the supply is 1.98 V, so any overshoot of a kit-cell pin fails the bound. The pump's logic pins must be held within the rails, for example by a stronger driver on the flop's data input or by moving the toggle flop's data path off the weak xor2_1.
