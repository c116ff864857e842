gw_cal, the calibration search
==============================

gw_cal chooses the well-bias code at start-up. It searches for the smallest code (0 to 15, code n targets -0.1 V - n x 33.3 mV) at which the replica column stops leaking, holds that code and asserts done. It is synthesisable SystemVerilog in ``logic/gw_cal.sv``, clocked on the rising edge of clk (50 MHz), with 23 flip-flops behind the kit's integrated clock-gate cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 50 MHz clock, rising edge only
   * - rst_n
     - in
     - asynchronous reset, active low
   * - cal_en
     - in
     - 1 calibrates; 0 keeps gw_cal idle with done and cal_fail low (the macro then takes code_in)
   * - clamp_rel
     - in
     - clamp-release flop of gw_ctrl, high once bias_en and rst_n were seen high
   * - leaky
     - in
     - droop decision of gw_dcmp, valid 0.65 ns after replica_strobe rises (cal_trial at tt, 105 C, commit 5923149)
   * - resolved
     - in
     - trip decision of gw_dcmp, valid 0.54 ns after replica_strobe falls (same run)
   * - code[3:0]
     - out
     - trial code during the search, the chosen code after done
   * - done
     - out
     - search finished and code held
   * - cal_fail
     - out
     - replica still leaky at code 15 while the reference is resolved
   * - replica_pre_b
     - out
     - low precharges both replica lines, the rising edge releases them
   * - replica_enable
     - out
     - comparator preamplifiers on
   * - replica_sample
     - out
     - rising edge stores the line difference, falling edge resets the comparator
   * - replica_strobe
     - out
     - rising edge fires the droop latch, falling edge the trip latch

Search
------

The search starts at the first clk edge at which cal_en and clamp_rel are both high. Code 7 is already on the outputs from reset, so the well heads for it as soon as the clamp releases. Every trial tests a code whose lower bits are all ones. A leaky replica sets the bit under test, a passing one leaves it clear, and the next lower bit is cleared for the next trial:

.. list-table::
   :header-rows: 1

   * - Trial
     - Codes tested
     - Bit decided
   * - 1
     - 7
     - 3
   * - 2
     - 3 or 11
     - 2
   * - 3
     - 1, 5, 9 or 13
     - 1
   * - 4
     - 0, 2, ... 14
     - 0

A replica that passes from code c therefore ends at code c for every c from 0 to 15. When all four trials were leaky, a fifth window runs at code 15. If it is leaky too, cal_fail is asserted and code 15 is held.

Each trial has the same sequence. The edges below count clk cycles from the trial's start T, the edge at which its code is set, with W the trial's wait and N the window:

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - T
     - code set to the trial code
   * - T + W - 2
     - replica_pre_b falls (in trial 1 it is already low), replica_enable rises
   * - T + W
     - replica_pre_b rises and releases the lines
   * - T + W + 1
     - replica_sample rises
   * - T + W + N
     - replica_strobe rises
   * - T + W + N + 1
     - replica_strobe falls, leaky is captured
   * - T + W + N + 2
     - resolved is read (trial 1 only), replica_sample and replica_enable fall, the next trial starts

A trial takes W + N + 2 cycles. The waits and the window are module parameters:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default (cycles)
     - Trial
   * - WAIT_CYCLES_1
     - 50 (1.0 us)
     - 1
   * - WAIT_CYCLES_2
     - 40 (0.8 us)
     - 2
   * - WAIT_CYCLES_3
     - 20 (0.4 us)
     - 3
   * - WAIT_CYCLES_4
     - 10 (0.2 us)
     - 4
   * - WAIT_CYCLES_5
     - 10 (0.2 us)
     - fifth window
   * - WINDOW_CYCLES
     - 50 (1.0 us)
     - every trial, release to strobe

Every wait must be at least 3 cycles and the window at least 2, or the precharge and sample edges fall outside them. With the defaults the search takes the following number of cycles from the clamp_rel rise to done, against the limit of 400 (8 us):

.. list-table::
   :header-rows: 1

   * - Path
     - Windows
     - Cycles
     - Time
   * - four trials
     - 4
     - 329
     - 6.58 us
   * - every trial leaky, fifth window
     - 5
     - 391
     - 7.82 us
   * - reference unresolved after the first window
     - 1
     - 103
     - 2.06 us

Special cases
-------------

If resolved is low after the first window, the leakage is below what the replica resolves. The search then ends at once with done asserted, code 15 held and cal_fail low.

If clamp_rel or cal_en falls before done, gw_cal returns to its idle state at the next clk edge (code 7, every replica control low) and starts again from trial 1 once both are high. After done, the code is held and clamp_rel is ignored, and only rst_n starts a new search. done and cal_fail are gated by cal_en, so they read low whenever cal_en is low, also after a finished search.

Reset and idle
--------------

After rst_n, in idle and after done, the outputs are:

.. list-table::
   :header-rows: 1

   * - Output
     - Value
   * - code
     - 7 in reset and idle, the chosen code after done
   * - done, cal_fail
     - 0, and after done the result gated by cal_en
   * - replica_pre_b
     - 0, lines held at their precharge level
   * - replica_enable, replica_sample, replica_strobe
     - 0

replica_pre_b is held low outside a search, so every replica control is low there and the lines never float. It costs only the leakage of the replica cells from vdda.

Clock gating
------------

The state registers run on ``state_clock``, the output of the kit's integrated clock-gate cell ``sky130_fd_sc_hd__dlclkp_1`` (instance ``clock_gate``), which the RTL instantiates at clk. Its latch is transparent while clk is low and holds the enable while clk is high, so the gated clock carries no runt pulse. The enable is high while a search runs and in idle while cal_en and clamp_rel are both high. After done, and in idle with cal_en low, only the cell's own clock input stage toggles.

The cell is the only load on clk, so clock-tree synthesis buffers only the gated net: the routed netlist holds three clock buffers and one dummy load cell, all on ``state_clock``, and nothing on clk but the cell. With the gate built from a plain latch and an and2 gate, the tree put eight buffers on clk ahead of the gate (a tree to the and2 gate, a separate one to the latch, and three delay buffers balancing the two), and they kept running after done. gw_cal alone in its done state, clock running, tt 27 C, then drew 8.84 uA, and now draws 0.36 uA. The flow times the enable against clk as a clock-gating check; its worst slacks are 12.93 ns setup (slow corner) and 0.80 ns hold (fast corner).

The cell's latch has no reset. Its input depends only on reset registers and on inputs, so it is known after the first low phase of clk. Synthesis takes the cell from the kit's Liberty and leaves it as instantiated; the Icarus benches read the kit's functional model.

Verification
------------

Run both Icarus benches from the project root with ``make rtl`` (or ``bash logic/run_rtl.sh``). Both this run and the gate-level one compile the kit's functional cell models (``primitives.v`` and ``sky130_fd_sc_hd.v`` under ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog``, with ``/opt/pdk`` when PDK_ROOT is unset), which hold the clock-gate cell. The runner prints ``failures = N`` and ``reset_unknown_outputs = N`` last, and signoff runs it as the command bench ``rtl`` for the rows logic_bench and logic_reset. It exits non-zero when a bench does not compile, stops with an error, or leaves out its figure line.

``logic/tb/gw_cal_tb.sv`` drives gw_cal through a model of the well and the replica. The well is clamped at 0 V until clamp_rel and then slews toward the code's target (0.245 mV/ns down and 0.167 mV/ns up, the slowest code steps measured on the first pump, which rise faster than the present well on the array's load, so the bench's codes at 105 C do not hold on transistors). The droop decision is leaky when the well's mean over the window sits more than half a step above the target of the case's passing code. Both decisions arrive 1.2 ns after their strobe edge, later than the 0.65 and 0.54 ns of the transistor run, and are held between strobes, and each case starts them on the wrong value, so a capture on the strobe edge itself fails. The bench runs 27 cases: a replica that passes from each code 0 to 15, one that never passes, two with an unresolved reference, bias_en falling in a wait, in a window and in the fifth window, rst_n pulsed in a wait and in a window, cal_en falling in a wait and in a window, and cal_en low. It checks the code of every window and the final code, done, cal_fail, the number of windows, the cycles to done, each edge of the table above, and that no output and no state clock edge follows done. Each failure is printed with its case.

``logic/tb/gw_cal_reset_tb.sv`` holds rst_n low with clk and the inputs unknown, then low, then high, and checks every output bit for X or Z there and in the 8 cycles after release with cal_en low and with cal_en high (21 checks of 13 bits).

The planted fault ``tests/faults/search_bit.patch`` moves the trial-bit mask one place down. ``tests/test_rtl.py`` applies it to a copy and expects failures, and also checks that the clean design passes and that a missing or truncated design, a missing simulator or a missing figure line stops the runner.

The figures in this page come from the RTL in Icarus Verilog 13 (``bash logic/run_rtl.sh`` on commit e82c86c, and unchanged with the clock-gate cell on commit cb479ae). ``make rtl-gates`` (``bash logic/run_rtl.sh --gates``) runs both benches on the routed gate netlist ``cells/gw_cal.v`` with the kit's functional cell models, and on commit 51894c8's netlist it also gives 27 cases with no failure and no unknown output. The first trial of the routed netlist runs on transistors against the replica in the cal_trial bench.
