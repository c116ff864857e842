pump_forward_bias, attempt 3
============================

The row would hold the largest forward bias of any junction in gw_pump and gw_cmp to 0.3 V at codes 0 and 15 at every corner. The settle bench prints it as ``pump_forward_v`` (from a cold pump) and ``pump_forward_running_v`` (from the clamp release on).

What changed
------------

The cross-coupled power stage of attempt 2 is unchanged. The changes are in front of it and in the bench:

- The xor2_1 and dfxbp_1 that toggled drive are replaced by one edfxbp_1. Its enable pin takes pump_en and its data pin takes its own Q_N, so no separate gate drives the data pin that kicked the xor2_1 output 0.29 V below vss at ss.
- benches/pump_idle.spice forces the state flop's master and slave nodes as well as drive, so the pump starts in the idle state that its boost and flying nodes are given.
- The settle bench integrates with Gear instead of the trapezoidal rule, which rang on the kit-cell pins (see the design notes).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Cold (V)
     - Running (V)
     - Worst junction
     - Settle (us)
     - Ripple (mV)
   * - tt
     - 15
     - 0.151
     - 0.147
     - comparator reset drain drain_n below vss
     - 1.762
     - 10.2
   * - tt
     - 0
     - 0.147
     - 0.147
     - comparator reset drain drain_n below vss
     - 0.162
     - 12.4
   * - ss
     - 15
     - 0.148
     - 0.148
     - comparator latch output out_b below vss
     - 1.944
     - 12.3
   * - ss
     - 0
     - 0.168
     - 0.168
     - comparator latch output out_b below vss
     - 0.165
     - 11.5
   * - ff
     - 15
     - 0.188
     - 0.188
     - comparator reset drain drain_p below vss
     - 1.682
     - 12.5
   * - ff
     - 0
     - 0.173
     - 0.173
     - plate_b below vss at its 5 V pull-down
     - 0.162
     - 15.0
   * - sf
     - 15
     - 0.157
     - 0.157
     - plate_a below vss at its 5 V pull-down
     - 1.442
     - 11.4
   * - sf
     - 0
     - 0.157
     - 0.157
     - plate_b below vss at its 5 V pull-down
     - 0.142
     - 14.7
   * - fs
     - 15
     - 0.165
     - 0.165
     - comparator latch output out_b below vss
     - 2.283
     - 24.4
   * - fs
     - 0
     - 0.171
     - 0.171
     - comparator latch output out_b below vss
     - 0.184
     - 12.8

Runs: ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N --out build/pump_a3_C_N`` for each row, on commit 04ae28b, with the bias block on the schematic and the column extracted. Every point is under 0.3 V, the largest 0.188 V at ff code 15, and every run met the settle and ripple rows. A run took 547 to 879 CPU-seconds with Gear, against 455 to 574 with the trapezoidal rule in attempt 2, both on a machine loaded beyond its eight cores.

What is left
------------

Nothing in this row. The worst junctions are the pump's 5 V plate drivers, kicked past a rail while their plate floats between the phases, and gw_cmp's reset drains and latch output. The row is not yet a row of the project's own configuration.
