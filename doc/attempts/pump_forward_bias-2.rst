pump_forward_bias, attempt 2
============================

The row would hold the largest forward bias of any junction in gw_pump and gw_cmp to 0.3 V at codes 0 and 15 at every corner. The settle bench prints it as ``pump_forward_v`` (from a cold pump) and ``pump_forward_running_v`` (from the clamp release on).

What changed
------------

The pump's power stage is now cross-coupled. Every switch gate hangs on a boost capacitor of its own, and the delay chain and gates that timed the switches are gone.

.. list-table::
   :header-rows: 1

   * - Node
     - Swing
     - Restored by
   * - boost_a, boost_b (vss-switch gates)
     - vss down to about -vdd
     - cross-coupled pfet_g5v0d10v5 pair to vss
   * - out_gate_a, out_gate_b (output-switch gates)
     - vpw up to about vpw + vdd
     - cross-coupled nfet_g5v0d10v5 pair to vpw, in the output p-well

Two cross-coupled nor2_1 gates split the state flop's output into two phases that never overlap, because each phase starts only after the other side's output-gate kick has fallen. A buf_2 and an inv_2 on each phase kick the boost capacitors. Each plate falls through a 5 V pull-down gated with its side's output-gate kick and rises through a 5 V pull-up gated with its vss-switch kick. A stroke of one side therefore runs: vss switch off, output switch on and the plate falls over about 3 ns. It ends with the output switch off, then the vss switch on as the plate starts its 4 ns rise. The vss switch closes on the edge that starts the rise rather than after it, because a plate that rises against two open switches lifts its flying node toward vpw + vdd. The boost pairs only top up what the flying nodes couple in, so almost no gate charge returns to the well.

Each flying node carries 32 fF of MIM to vss and the vss switches are W 6, which hold the kicks of the opening switches to about 0.15 V (see the design notes). The idle initial conditions of the pump moved into benches/pump_idle.spice, which every bench that holds the pump includes.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Forward bias (V)
     - Worst junction
     - Settle (us)
     - Ripple (mV)
   * - tt
     - 15
     - 0.185
     - xnor2_1 output stroke_clk above vdd
     - 1.763
     - 12.1
   * - ss
     - 15
     - 0.290
     - xor2_1 output drive_next below vss
     - 1.944
     - 11.6
   * - ff
     - 0
     - 0.187
     - comparator reset drain drain_p below vss
     - 0.162
     - 15.0
   * - sf
     - 0
     - 0.185
     - state flop output drive_b above vdd
     - 0.142
     - 14.8
   * - fs
     - 15
     - 0.205
     - comparator latch output out_b below vss
     - 2.283
     - 24.3
   * - fs
     - 0
     - 0.200
     - comparator latch output out_b below vss
     - 0.184
     - 13.9

The cold and running figures were equal in every run. Runs: ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N --out build/pump_a2_C_N`` on commit d080b37, with the bias block on the schematic and the column extracted. tt code 0, ss code 0, ff code 15 and sf code 15 were not run. Every run met the settle and ripple rows. In a plain ngspice deck of gw_pump alone (not kept in the project) with the well held at -0.1 V and -0.6 V, the flying nodes stayed within 0.16 V of vss and vpw at ff and ss.

What is left
------------

No junction of the power stage is the worst any more. The worst are kit-cell pins: the xor2_1 output that fed the state flop's data pin, kicked 0.29 V below vss at ss, and flop and xnor outputs past vdd. In these runs the idle initial conditions forced drive low but not the flop's own state, and a 0.4 us cut of the ff code 0 deck showed the flop starting at drive high and stepping drive at the first time point. The settle bench integrated with the trapezoidal rule, which rings on the kit-cell pins (see the design notes).
