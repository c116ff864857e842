grudge-well datasheet
=====================

grudge-well is a 16-word by 16-bit SRAM macro on SKY130 for the configuration and fault log of a radiation-tolerant point-of-load power chip. Total ionizing dose opens a leakage path along the trench edge of every NMOS. The macro cuts that leakage with reverse body bias on the bit-cell NMOS, which sit in an isolated p-well (vpw) inside a deep n-well. An on-chip charge pump holds the well at one of sixteen levels from -0.1 V to -0.6 V. At start-up a replica column and a small state machine (gw_cal) choose the smallest level at which the replica stops leaking, so you get the leakage cut without giving up more read current than the dose calls for.

The supply range is 1.62 to 1.98 V and the temperature range -40 to 105 C. The macro is a transistor netlist of the kit's devices and standard cells. Its bit column is drawn, and the calibration logic is synthesised, placed and routed with the kit's stock flow.

Block diagram
-------------

::

   addr[3:0] din[15:0] we ce clk                                   vref (1.2 V)
       |        |      |  |   |                                       |
   +---v--------v------v--v---v---+     +------------------------------v-----------+
   | gw_ctrl: input registers,    |     | gw_bias                                   |
   | clock gate, predecode,       |     |  gw_divider (res_high_po, 4-bit) -> tap   |
   | phase timing (pre_b, wl_en,  |     |  gw_cmp (clocked, tap vs vss) -> pump_en  |
   | iso, sae, wen), clk/2,       |     |  gw_pump (cross-coupled, 2 x MIM) -> vpw  |
   | clamp release, code mux      |     |  gw_clamp + gw_lvlshift (vpw to vss)      |
   +--+------------------+----^---+     +----+-----------------^--------------------+
      | 16 x gw_rowdrv   |    | code       | vpw              | code[3:0], clamp_rel
      v                  v    |            |                  |
   +--------------------------------+      |     +------------+----------+
   | gw_array: 16 x gw_bitcol       |<-----+---->| gw_replica: 16 cells, |
   |  each: 16 x gw_bitcell, gw_pre,| (one well) | rbl and rref,         |
   |  gw_iso, gw_wdrv, gw_sa,       |            | gw_dcmp -> leaky      |
   |  gw_dout                       |            +-----+-----------^-----+
   +---------------+----------------+                  | leaky     | controls
                   v dout[15:0]                  +-----v-----------+-----+
                                                 | gw_cal: search, done  |
                                                 +-----------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 50 MHz clock. Word lines rise on its rise and sensing starts on its fall. It also runs the pump (at 25 MHz) and gw_cal.
   * - ce, we
     - in
     - Access enable and write enable, registered on clk rise
   * - addr[3:0], din[15:0]
     - in
     - Word address and write data, registered on clk rise
   * - dout[15:0]
     - out
     - Read data, held until the next read
   * - cal_en
     - in
     - 1: gw_cal chooses the code after reset. 0: the code comes from code_in.
   * - code_in[3:0]
     - in
     - Bias code used while cal_en is 0. Code n targets -0.1 V - n x 33.3 mV.
   * - bias_en
     - in
     - 0 clamps the well to vss (the 0 V reference state), 1 regulates it
   * - rst_n
     - in
     - Asynchronous reset of gw_cal. The well is clamped while it is low.
   * - done
     - out
     - Calibration finished, code held
   * - cal_fail
     - out
     - The replica still leaks at code 15 while the reference is resolved
   * - code_out[3:0]
     - out
     - Code in use, from gw_cal or from code_in
   * - vref
     - in
     - 1.2 V reference at the top of the well divider
   * - vdd
     - supply
     - Periphery, n-wells and deep n-well
   * - vdda
     - supply
     - Cell PMOS sources and bitline precharge. Array hold leakage is the current of this pin.
   * - vss
     - supply
     - Ground
   * - vpw
     - out
     - Well monitor. Connect nothing but a probe.

Operation
---------

Power-up
    Hold rst_n low while vdd ramps, and never let vref lead vdd. With vdd at 0 the divider pulls the well toward vref. In the power-up bench a vref that leads vdd by 0.9 us lifts the well 0.14 V above vss at ss, -40 C, 1.62 V before the clock starts (circuits of commit dcfe683), and 0.26 V at ff, 105 C on the first pump. Raise rst_n and bias_en with the clock running. A flop clocked by clk releases the clamp two cycles after it has seen both high.

Calibration
    With cal_en high, gw_cal starts its search once the clamp is released, and starts again from the first trial if the clamp closes before done. Each trial sets a code, waits for the well to reach it, precharges the replica line (rbl) and the reference line (rref) in the last two cycles of the wait, and releases them for a 1 us window. The replica comparator (gw_dcmp) stores the line difference one cycle after the release and compares the change since then at the end of the window. A leaky result raises the code and a pass lowers it. The trials test codes whose lower bits are all ones (7, then 3 or 11, then 1, 5, 9 or 13, then the last bit), so four trials resolve every code from 0 to 15.

    When the reference line has not fallen past its small trip by the end of the first window, the leakage is below what the replica resolves (at room temperature and below). The search then ends at once with code 15 and cal_fail low. Code 15 keeps the array suppressed if the chip heats up later, and it meets the read-current row at every corner. Only when every trial was leaky does a fifth window run at code 15. If the replica still leaks there, cal_fail rises and code 15 is held. After done, the code is held, the replica lines stay precharged, and the clocks of gw_cal are gated off until the next reset.

    The calibration time counts from the clamp release, in 50 MHz cycles. The waits before the windows are 1.0, 0.8, 0.4 and 0.2 us for trials 1 to 4 and 0.2 us before the fifth window, and each window is 1 us. doc/gw_cal.rst gives every edge of a trial.

.. list-table::
   :header-rows: 1

   * - Path
     - Windows
     - Time to done
   * - Four trials
     - 4
     - 6.58 us
   * - Every trial leaky, fifth window at code 15
     - 5
     - 7.82 us
   * - Reference not resolved after the first window (27 C and below)
     - 1
     - 2.06 us

Code steps
    A step toward more reverse bias is pumped, and a step toward 0 V is lifted only by the divider current and the array's leakage. At ss, -40 C, 1.62 V the well moves from code 0 to 15 in 1.68 us and from 15 to 0 in 4.41 us, and a one-code step toward 0 V takes 79 ns. At ff, 105 C, 1.62 V these take 2.06 us, 2.89 us and 4 ns (code-step bench, schematic, circuits of commit dcfe683). If you change code_in while the macro runs, wait that long before you rely on the new level.

Normal access
    Inputs are registered on clk rise. A write enables the write drivers of the whole word in the high phase. A read lets the selected cells discharge one bitline in the high phase. On clk fall the word line falls, the isolation gates turn off, the sense amplifiers fire, and dout changes within the read access time of the table below. dout holds its value until the next read.

Stopping the clock
    The pump runs only while clk runs. Bring bias_en low before you stop clk, because the clamp closes on bias_en without a clock, within 55 ns and with up to 0.55 mA of clamp current. With the clock stopped, raising bias_en leaves the clamp closed until the clock runs again. If the clock stops with the clamp open, the divider lifts the well through 0 V in a few microseconds and forward-biases the cell junctions. A code chosen by gw_cal is kept while bias_en is low, and the well returns to it when bias_en rises again.

Results
-------

Every row of the specification is listed below with its worst figure over the corners that the row names. The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, R and C high), ff (105 C, 1.98 V, R and C low), sf (105 C, 1.98 V) and fs (-40 C, 1.62 V), each with the dose model at its higher level (edge threshold lowered by 200 mV). A row that sets its own temperature or code names it in the corner column. "Schematic, extracted column" means that every bit column is the extracted layout and every other block its schematic with estimated wire loads. The standby row simulates the routed gw_cal as kit cells, started in its done state at code 15, with cal_en high. The function, bitline and access rows hold cal_en low and tie gw_cal's outputs at that done state with kit tie cells, because gw_cal does not act there and the routed logic adds about 60% to a macro run.

.. include:: results_table.rst

The standby current in that run splits into 36.8 uA from vdd, which carries the periphery, the pump and the isolation junctions, 1.26 uA from vref (the divider), and 0.11 uA that flows back into vdda. The drawn bit column is 32.4 by 154.3 um (5,004 um2). In the same CI run it passed DRC, LVS and extraction in its own configuration, and LVS caught the planted open deep n-well. Open items and rows not yet met are listed, with their best figures and reasons, in signoff/pending.

Calibration on transistors
--------------------------

The cal_trial bench runs the bias block, the replica and the routed gw_cal as kit cells on the array's well load from reset through the first trial. At tt, 105 C (schematic, commit 5923149, 36 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Clamp release to the first release of the lines
     - 1020 ns
   * - Release to sample
     - 20.1 ns
   * - Release to strobe (window)
     - 1000 ns
   * - Strobe rise to the droop decision
     - 0.65 ns
   * - Strobe fall to the trip decision
     - 0.54 ns
   * - rbl and rref droop over the window at code 7
     - 6.32 and 6.71 mV
   * - Decisions
     - not leaky, resolved
   * - Code of the second trial
     - 3

Both decisions settle within a nanosecond, and gw_cal captures them a whole clock period later. ``make calibrate`` runs the same circuit to done at tt, ss and ff, 105 C, but a run takes about 130 CPU-minutes, and none has finished. The chosen codes and times to done come from the rtl bench and the model.

Model
-----

The Python model in model/ takes its parameters from small block runs at each corner: one dosed and one undosed cell at several well voltages and both dose levels, the reference cell, a read, the line capacitances, the precharge device's off conductance, a mismatch run of the cells and a .noise run of gw_dcmp's preamplifier. From them it computes a cell's hold current as channel, edge and fixed terms against the well voltage, the droop of both replica lines over the window, the well's strokes and steps, and the calibration search over seeds with the comparator's residual offset and noise, the stored residue and the cell-current spread drawn per seed. Its command bench (model) then runs one transistor window of the replica at code 7 and compares the droops. Where the droop is under 1 mV the transistor figure is the held line's current over the window, and it is printed at gmin 1e-15 and 1e-18.

Figures from ``signoff sim signoff/grudge_well.toml model`` at each corner (commit 1ae4f9e, model parameters from the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model rbl droop
     - Transistor rbl droop
     - Error
     - Target code
     - Median chosen code
     - Calibration yield
   * - tt, 27 C
     - 0.133 mV
     - 0.128 mV (held line)
     - 3.7%
     - none (16)
     - 15, unresolved
     - 100%
   * - ss, -40 C
     - 1.16 uV
     - 1.16 uV (held line)
     - under 0.1%
     - none (16)
     - 15, unresolved
     - 100%
   * - ff, 105 C
     - 29.9 mV
     - 29.8 mV
     - 0.3%
     - 11
     - 11
     - 17.5%
   * - sf, 105 C
     - 37.1 mV
     - 36.7 mV
     - 1.2%
     - 12
     - 15
     - 15%
   * - fs, -40 C
     - 0.75 uV
     - 0.75 uV (held line)
     - under 0.1%
     - none (16)
     - 15, unresolved
     - 100%

The calibration yield (seeds that end within 8 us and within one code of the target) misses its 90% at ff and sf. There the comparator's residual offset (9.6 mV sigma from dcmp_offset) and its noise estimate (about 1.1 mV) span several codes of droop difference near the target, so the chosen code scatters and some seeds end in cal_fail. At 27 C and -40 C the reference is not resolved in the first window, and every seed ends at code 15 without cal_fail, as the search intends. At -40 C the agreement only shows that the model counts every path onto rbl, because the held line's current is the sum of the same cell currents. doc/model_sweep.rst gives the calibration over temperature and dose.

Curves
------

.. figure:: cell_curves.png

   Hold current of one dosed cell (its supply and both bitlines) and its read current against the well voltage at 105 C.

.. figure:: well_settle.png

   The well from 0 V after the clamp release at codes 0 and 15, with the 25 mV bands around the targets (settle bench at tt). The code-step times are given under Operation.

.. figure:: model_sweep.png

   Code chosen by the model's calibration against temperature and dose.

.. figure:: gw_bitcol.png

   The drawn bit column.

Limits of the models
--------------------

The kit has no enclosed-layout transistor model. The reference cells of rref are drawn with enclosed-layout NMOS, which have no trench edge, and each such device is simulated as an nfet_01v8 at its drawn effective width. The reference current on silicon follows that width only as far as the kit's model does.

Dose is a bench model: beside every cell NMOS a parallel nfet_01v8 of one fifth of its width has its threshold lowered by 100 or 200 mV. It is not a measured dose response.

Leakage figures at -40 C are limited by the simulator. Single cells leak well under a picoampere there, near the conductance that ngspice puts across every junction, so cold leakage and cold replica droops are shown only as upper bounds.

ngspice has no periodic noise analysis and its devices are silent in transient. The comparator noise used by the model is an estimate from a .noise run of its preamplifier.
