grudge-well datasheet
=====================

grudge-well is a 16-word by 16-bit SRAM macro on SKY130 for the configuration and fault log of a radiation-tolerant point-of-load power chip. Total ionizing dose opens a leakage path along the trench edge of every NMOS. The macro cuts that leakage with reverse body bias on the bit-cell NMOS, which sit in an isolated p-well (vpw) inside a deep n-well. An on-chip charge pump holds the well at one of sixteen levels from -0.1 V to -0.6 V. At start-up a replica column and a small state machine (gw_cal) choose the smallest level at which the replica stops leaking, so you get the leakage cut without giving up more read current than the dose calls for.

The supply range is 1.62 to 1.98 V and the temperature range -40 to 105 C. The macro is a transistor netlist of the kit's devices and standard cells. Its bit column is drawn, and the calibration logic is synthesised, placed and routed with the kit's stock flow.

Every figure in this guide names the run that made it (the bench, the corner and the commit) and says whether it comes from the extracted column, the schematic, the model, the netlist or a calculation. A figure that no bench gives yet is marked "not characterised".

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
   | gw_array: 16 x gw_bitcol       |<-----+---->| gw_replica: 16 cells  |
   |  each: 16 x gw_bitcell, gw_pre,| (one well) | on rbl, 12 reference  |
   |  gw_iso, gw_wdrv, gw_sa,       |            | cells on rref, gw_dcmp|
   |  gw_dout                       |            +-----+-----------^-----+
   +---------------+----------------+                  | leaky     | controls
                   v dout[15:0]                  +-----v-----------+-----+
                                                 | gw_cal: search, done  |
                                                 +-----------------------+

Pins
----

Every logic pin swings between vss and vdd. The level that acts is given in the second column.

.. list-table::
   :header-rows: 1

   * - Pin
     - Active
     - Direction
     - Function
   * - clk
     - rising and falling edge
     - in
     - 50 MHz clock. Inputs are registered and the word line rises on the rising edge. The word line falls and the sense amplifiers fire on the falling edge. clk also runs the pump (at 25 MHz), the clamp release and gw_cal.
   * - ce
     - high
     - in
     - Access enable, registered on clk rise. Low makes the cycle idle.
   * - we
     - high
     - in
     - Write enable, registered on clk rise. High writes, low reads.
   * - addr[3:0]
     - high
     - in
     - Word address, registered on clk rise
   * - din[15:0]
     - high
     - in
     - Write data, registered on clk rise
   * - dout[15:0]
     - high
     - out
     - Read data. It changes only after the falling clk edge of a read and holds until the next read.
   * - cal_en
     - high
     - in
     - High: gw_cal chooses the code after reset. Low: the code comes from code_in, and done and cal_fail read low.
   * - code_in[3:0]
     - high
     - in
     - Bias code used while cal_en is low. Code n targets -0.1 V - n x 33.3 mV.
   * - bias_en
     - high
     - in
     - High regulates the well. Low clamps it to vss (0 V) within tens of nanoseconds (see Stopping the clock), without a clock.
   * - rst_n
     - low
     - in
     - Asynchronous reset of gw_cal. The well is clamped to vss while it is low.
   * - done
     - high
     - out
     - Calibration finished and code held. Always low while cal_en is low.
   * - cal_fail
     - high
     - out
     - The replica still leaks at code 15 while the reference is resolved. Always low while cal_en is low.
   * - code_out[3:0]
     - high
     - out
     - Code in use, from gw_cal or from code_in
   * - vref
     - analog
     - in
     - 1.2 V reference at the top of the well divider
   * - vdd
     - supply
     - in
     - Periphery, n-wells and deep n-well
   * - vdda
     - supply
     - in
     - Cell PMOS sources and bitline precharge. Array hold leakage is the current of this pin.
   * - vss
     - supply
     - in
     - Ground
   * - vpw
     - analog
     - out
     - Well monitor. Connect nothing but a probe.

The clamp is released by two flops of gw_ctrl clocked by clk, on the second rising edge after they have seen both rst_n and bias_en high. Either pin low clears both flops at once and closes the clamp.

Operations
----------

The operation of a cycle is set by ce and we at the rising edge of clk. The well pins (rst_n, bias_en, cal_en) are static levels, which you normally set once at start-up.

.. list-table::
   :header-rows: 1

   * - Operation
     - rst_n
     - bias_en
     - cal_en
     - ce
     - we
     - clk high phase
     - clk falling edge
     - dout
   * - Read
     - 1
     - 1
     - 0 or 1
     - 1
     - 0
     - The addressed word line is high and one bitline of each column discharges
     - Word line falls, the sense amplifiers fire
     - The addressed word, valid within the access time after the rising edge
   * - Write
     - 1
     - 1
     - 0 or 1
     - 1
     - 1
     - The addressed word line and every write driver are on, din is written
     - Word line and write drivers turn off
     - Holds the last word read
   * - Idle
     - 1
     - 1
     - 0 or 1
     - 0
     - any
     - Register clocks are gated off, the bitlines stay precharged
     - Nothing
     - Holds the last word read
   * - Calibrate
     - 0 then 1
     - 1
     - 1
     - 0 (see Access during calibration)
     - any
     - gw_cal runs its search from the clamp release until done rises
     - Nothing
     - Holds the last word read
   * - Well clamped
     - 0, or any with bias_en 0
     - 0, or any with rst_n 0
     - 0 or 1
     - any
     - any
     - Well held at vss
     - Nothing
     - As for the access given by ce and we

The sense amplifiers fire only in read cycles, so the last word read stays at dout through idle and write cycles. The registers of we, addr and din are clocked only in cycles with ce high. dout of a read made with the well clamped is valid at the cell level (see Access during calibration), but the array then leaks without its bias.

Power-up and calibration
------------------------

Use this sequence:

1. Hold rst_n low while vdd and vdda ramp, and never let vref lead vdd.
2. Start clk at 50 MHz, and set cal_en (high to calibrate, low to use code_in).
3. Raise rst_n and bias_en with the clock running. The clamp releases on the second rising clk edge after both are high.
4. With cal_en high, wait for done. With cal_en low, wait for the well to settle (see the electrical table). Then access the macro.

With vdd at 0 V the divider pulls the well toward vref. In the power-up bench a vref that leads vdd by 0.9 us lifts the well 0.141 V above vss before the clock starts at ss, -40 C, 1.62 V (powerup, schematic, circuits of commit dcfe683). The bench was not run at ff, 105 C on the present pump and divider; on the first pump the lift there was 0.255 V (powerup, schematic, commit e8f94cd).

With cal_en high, gw_cal starts its search once the clamp is released, and starts again from the first trial if the clamp closes before done. Each trial sets a code, waits a fixed time, precharges the replica line (rbl) and the reference line (rref) in the last two cycles of the wait, and releases them for a 1 us window. The replica comparator (gw_dcmp) stores the line difference on the clk edge one cycle (20 ns) after the release and compares the change since then at the end of the window. A leaky result raises the code and a pass lowers it. The trials test codes whose lower bits are all ones (7, then 3 or 11, then 1, 5, 9 or 13, then the last bit), so four trials resolve every code from 0 to 15. The gw_cal description (section Search) gives every edge of a trial. On transistors at tt, 105 C the waits are too short for a step toward 0 V on the array's well load, so a window opens before the well reaches its code and the search ends below the code at which the replica passes. This case fails and is an open item (gw_cal and pump_reruns).

The calibration time counts from the clamp release, in 50 MHz cycles. The waits before the windows are 1.0, 0.8, 0.4 and 0.2 us for trials 1 to 4 and 0.2 us before the fifth window, and each window is 1 us. The times below count cycles of the RTL (rtl bench, Icarus, commit e82c86c) and hold only at 50 MHz:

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
   * - Reference not resolved after the first window
     - 1
     - 2.06 us

Where the leakage is too small to resolve, calibration does not choose a code. When rref has not fallen past its trip by the end of the first window, the search ends at once with code 15, the strongest bias, and cal_fail low. In the model this happens at every seed at 27 C and below at every corner and dose where the sweep ran, and at 70 C at tt, ss and fs (model_sweep, model with schematic block runs, commit cab3f02). On transistors at tt, 27 C the reference reads resolved in the first window (open item replica_resolved_trip), so the search goes on and ends on an arbitrary code; this case fails. At the model's points no code meets its target, which it gives as 16, so code 15 is a safe default and not a calibration to the leakage. Where the search ends at code 15, that code keeps the array suppressed if the chip heats up later, and it meets the read-current row at every corner. To calibrate after the chip has warmed up, pulse rst_n low.

Normal access
-------------

Inputs are registered on the rising clk edge. A write enables the write drivers of the whole word in the high phase. A read lets the selected cells discharge one bitline of each column in the high phase. On the falling edge the word line falls, the isolation gates turn off, the sense amplifiers fire, and dout changes within the access time below. dout holds its value until the next read.

Timing
------

The benches drive every input through 100 ohm from a source with 0.1 ns edges, and clk at 50 MHz with a high time of 10 ns at half the supply. Setup and hold come from the ctrl_pins bench, which runs gw_ctrl alone (schematic, kit cells) with its row drivers and write drivers as loads. It finds each figure by a bisection of 8 steps between -1 and 1.5 ns (a resolution of 10 ps), and a skew passes when every output of the group captures both a one and a zero no more than 10% later than with 2 ns of setup, and keeps it until the next edge. The addr and din figures are the worst bit of the bus, with every bit switching together. A negative setup means that the input may still change after the rising edge, because the registers of addr, din and we are clocked by the gated clock, which follows clk by about 0.18 ns at tt. Their hold is longer for the same reason, so hold these inputs at least 0.3 ns after the rising edge (299 ps at ss). The ce register and the clock gate see clk itself. You can rerun the bench at a corner with ``signoff sim signoff/grudge_well.toml ctrl_pins --corner tt`` (about 45 runs of gw_ctrl), and ``--at timing=0`` leaves the setup and hold search out.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst of the corners run
     - Run
   * - clk frequency
     - 50 MHz
     - 50 MHz
     - Every bench runs at 50 MHz. No other frequency is characterised, and the calibration waits and window are counted in cycles of it.
   * - clk high time, clk low time
     - 10 ns, 10 ns
     - not characterised
     - Every bench, 0.1 ns edges. The shortest high and low times are not characterised.
   * - Setup, addr to clk rise
     - -160 ps
     - -160 ps (tt)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Hold, addr after clk rise
     - 201 ps
     - 299 ps (ss)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Setup, din to clk rise
     - -160 ps
     - -160 ps (tt)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Hold, din after clk rise
     - 201 ps
     - 299 ps (ss)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Setup, we to clk rise
     - -160 ps
     - -160 ps (tt)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Hold, we after clk rise
     - 201 ps
     - 299 ps (ss)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Setup, ce to clk rise
     - 55 ps
     - 152 ps (ss)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - Hold, ce after clk rise
     - 25 ps
     - 25 ps (tt)
     - ctrl_pins at tt and ss, commit 843c59f, gw_ctrl schematic. Not run at ff, sf or fs.
   * - clk rise to dout valid
     - not characterised
     - 11.37 ns at ss
     - access, CI run of commit 0451786, extracted columns. The limit is 14 ns at ss and 1.62 V.
   * - clk fall to dout valid
     - not characterised
     - 1.31 ns at ss
     - access, CI run of commit d167ba4, extracted columns
   * - dout hold after the next read's clk rise
     - at least the clk high time
     - at least the clk high time
     - From the netlist: dout changes only after the falling edge of a read. The share after the falling edge is not characterised on the present output latch.
   * - rst_n and bias_en high to clamp release
     - 2 clk rises
     - 2 clk rises
     - From the netlist (two flops of gw_ctrl)
   * - bias_en low to the well within 25 mV of vss
     - not characterised
     - 50.2 ns at ff, 50.1 ns at ss
     - powerup, schematic, commit 480fe8b, without the extracted columns' well capacitance, which lengthens every settle and step

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst
     - Run
   * - Supply vdd and vdda
     - 1.8 V
     - 1.62 to 1.98 V
     - The corners of every bench
   * - Reference vref
     - 1.2 V
     - 1.2 V
     - Every bench. Other levels are not characterised.
   * - Active current, reads at 50 MHz
     - 356 uA (12.8 pJ a read)
     - 440 uA (ff)
     - func, mean of vdd, vdda and vref over 16 reads of the complement, with the bench's 16 output load buffers; tt, ss and ff on commit 3771cc2, sf and fs on commit 6032134; extracted columns. ss 305, sf 403, fs 310 uA
   * - Active current, writes at 50 MHz
     - 373 uA (13.4 pJ a write)
     - 465 uA (ff)
     - as the read current, over 16 writes. ss 322, sf 429, fs 335 uA
   * - Standby current after calibration, clock running, no access
     - 23.54 uA
     - 23.54 uA (limit 40 uA)
     - standby, tt only, CI run of commit ff7ff2b, extracted columns and routed gw_cal with its integrated clock gate, with the kit's cells as schematic netlists without their layout parasitics, which raise the clocked cells' current
   * - vref current, well regulated
     - 1.36 uA
     - not characterised
     - settle at tt, codes 0 and 15 (1.357 and 1.355 uA), commit 753e590 with a print of i(vvref) added, schematic
   * - vref current, well clamped
     - 0.89 to 1.24 uA
     - not characterised
     - A calculation: 1.2 V over the whole divider at codes 15 to 0
   * - Well settle time from the clamp release
     - 1.56 us at code 15
     - 1.92 us (fs, code 15)
     - settle, CI run of commit 0451786, schematic, without the extracted columns' well capacitance, which lengthens every settle and step
   * - Well ripple
     - 13.1 mV at code 0
     - 14.1 mV (sf, code 0)
     - as the settle time
   * - Input capacitance, clk (gw_ctrl only)
     - 28.2 fF
     - 28.2 fF (tt)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, ce
     - 2.38 fF
     - 2.60 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, we
     - 1.09 fF
     - 1.18 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, addr, worst bit
     - 1.09 fF
     - 1.18 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, din, worst bit
     - 1.09 fF
     - 1.18 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, code_in, worst bit
     - 1.09 fF
     - 1.18 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, cal_en (gw_ctrl only)
     - 8.20 fF
     - 8.88 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, bias_en
     - 0.73 fF
     - 0.78 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Input capacitance, rst_n (gw_ctrl only)
     - 0.99 fF
     - 1.08 fF (ff)
     - ctrl_pins, tt and ss at commit 843c59f, ff at commit 5bd67d4, gw_ctrl schematic
   * - Output load on each dout
     - one sky130_fd_sc_hd__buf_1 input and 10 fF
     - same
     - The load that every macro bench puts on dout. The access time holds for this load only.
   * - Output load on done, cal_fail and code_out
     - 10 fF
     - same
     - The load of every macro bench
   * - Load on vpw
     - none
     - none
     - A probe only. Every bench leaves it unloaded.

The standby current splits into 22.15 uA from vdd, which carries the periphery, the pump, the isolation junctions and gw_cal's 0.36 uA, 1.35 uA from vref, and 0.04 uA from vdda (standby, tt, CI run of commit ff7ff2b, with the kit's cells as schematic netlists without their layout parasitics, which raise the clocked cells' current). gw_cal's share is read from a supply port of its own in a bench copy of the macro.

Each input capacitance is the charge that the pin's source delivers over one 0.1 ns edge divided by the supply, the larger of the rising and the falling edge, so it holds the Miller charge of the first gate. The kit cells are simulated from their schematic netlists without their layout parasitics, so these figures lie below the kit's Liberty pin capacitances (a flop's data pin takes 1.09 fF here at tt against 1.68 fF in the kit's typical Liberty file). The clk figure is gw_ctrl's share only: clk also drives the pump's comparator and phase logic in gw_bias and the clock input of gw_cal, and rst_n and cal_en also drive gw_cal. Those shares are not characterised.

vref drives the top of the well divider, 36 units of 25 kohm (about 0.9 Mohm) from vref to the tap. While the well regulates, the tap sits at vss, so the current is vref over the top leg whatever the code. The well's target is -vref x (2.83 + n) / 36 for code n, so an error in vref moves the well by the same fraction: 1% of vref moves code 15 by 6 mV, under a fifth of a code (a calculation from the divider netlist). The benches drive vref through 100 ohm, and any source that holds 1.2 V within a few millivolts at 2 uA will do. Never let vref rise before vdd.

Special cases
-------------

Changing code_in
    A step toward more reverse bias is pumped, and a step toward 0 V is lifted only by the divider current and the array's leakage. Wait for the well before you rely on a new code:

    .. list-table::
       :header-rows: 1

       * - Step
         - ss, -40 C, 1.62 V
         - ff, 105 C, 1.62 V
       * - Code 0 to 15
         - 1.68 us
         - 2.06 us
       * - Code 15 to 0
         - 4.41 us
         - 2.89 us
       * - Code 1 to 0
         - 79 ns
         - 4 ns

    These come from the codestep bench (schematic, circuits of commit dcfe683 at ss and commit 3aaa4c4 at ff, with the same bias block), without the extracted columns' well capacitance, which lengthens every settle and step.

Stopping the clock
    The pump runs only while clk runs and the clamp is released. Bring bias_en low before you stop clk, because the clamp closes on bias_en without a clock, within 50.1 ns at ss and 50.2 ns at ff (powerup, schematic, commit 480fe8b, without the extracted columns' well capacitance, which lengthens every settle and step), with up to 0.55 mA of clamp current (powerup at ss, circuits of commit dcfe683). With the clock stopped, raising bias_en leaves the clamp closed until the clock runs again. If the clock stops with the clamp open, the divider lifts the well through 0 V in a few microseconds and forward-biases the cell junctions. A code chosen by gw_cal is kept while bias_en is low, and the well returns to it when bias_en rises again.

    With the clamp closed and the clock running, the pump rests, because its enable is gated by the clamp release. Over 2.2 us of clock after bias_en falls the well stays between 0.84 mV above and 0.32 mV below vss at ss, -40 C, and between 1.32 mV above and 0.01 mV below vss at ff, 105 C, 1.62 V, and no pump or comparator junction is forward-biased past 0.17 V in that time (powerup, schematic, commit 480fe8b). The supply ramp at power-up still forward-biases a boost-hold junction (see Absolute maximum ratings).

Access during calibration
    done stays low while cal_en is low, also after a finished search, so never wait for done with cal_en low. The access path does not depend on gw_cal, the clamp or the code. Reads and writes work at the cell level with the well at 0 V and at -0.6 V, where no cell flipped in read disturb at sf, 105 C and every cell was written at fs, -40 C, over 30 mismatch seeds each (make cellmargin, commit fd35c1a, schematic cell with the first junction estimates). In the function bench the well stays between -0.618 and -0.559 V at code 15 while the bench writes and reads, and every bit reads back (func at tt, ss and ff, extracted columns, commit 3771cc2). No bench runs accesses while gw_cal runs its windows. The array shares the well with the replica, and access currents couple into the well, so hold ce low from the release of rst_n until done rises.

When cal_fail rises
    cal_fail means that the replica still leaked at code 15, the strongest bias. gw_cal holds code 15 and raises done on the same clk edge as cal_fail. The macro keeps working, but the array's hold leakage may be above what the design sets out to hold. Record the event in the fault log, and calibrate again later by pulsing rst_n low, for example after the chip has cooled. With the present replica comparator the model raises cal_fail in 6 to 51% of seeds at 105 C even without dose (model_sweep, commit cab3f02), because the comparator's residual offset spans several codes, so read cal_fail as a request to calibrate again rather than as proof of dose.

Absolute maximum ratings
------------------------

Stay inside these limits at all times. Beyond them the macro is not characterised.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Basis
   * - vdd, vdda
     - 1.98 V
     - Top of the supply range, and the bound against which the project checks every 1.8 V device voltage. At vdd 1.98 V the largest voltage across a 1.8 V device inside the macro reaches 2.07 to 2.08 V at ff and sf in the settle bench (commit 04ae28b), so the 1.8 V device voltage stays an open item (device_voltage).
   * - vref
     - 1.2 V, never above vdd, and never applied before vdd
     - Every bench runs at 1.2 V. A vref that leads vdd lifts the well above vss.
   * - Logic inputs
     - vss to vdd
     - The pins drive kit-cell and 1.8 V device gates.
   * - vpw
     - do not drive
     - The pump and clamp set it. The well must never rise more than 0.3 V above vss, the limit of the pump_forward_bias row.
   * - Temperature
     - -40 to 105 C
     - The range of the corners. Outside it nothing is characterised.

The pump, clamp, level shifters and divider switches use the kit's 5 V devices (g5v0d10v5), which see up to about vdd plus the magnitude of the well voltage, 2.6 V at 1.98 V and code 15.

During the supply ramp at power-up the pump's vss-switch kicks rise with vdd and couple its boost nodes above vss, which forward-biases a boost-hold junction by up to 0.956 V at ss, -40 C and 0.632 V at ff, 105 C, 1.62 V, with about 0.16 uA over the 1 us ramp of the power-up bench (powerup, schematic, commit 637421f). This stays an open item (pump_cold_stroke), beside the limit of 0.3 V that the settle bench holds from a warm pump.

Dose levels
-----------

Dose is a bench model. Beside every cell NMOS of the array and the replica, an nfet_01v8 of one fifth of its width (m = 0.2) has its gate raised by edge_dvt, which lowers the edge device's threshold by that much. The sign-off corners use edge_dvt = 0.2 V (the higher dose), and the lower dose is 0.1 V. The two levels stand for a lower and a higher dose. The model is not calibrated to a dose in rad, and no measurement here ties a threshold shift to one.

The mechanism and the remedy follow Clark 2008, "Total ionizing dose effects and area efficient mitigation for SRAM". In the section on TID effects in CMOS circuits, dose lowers the threshold of the parasitic devices at the trench edge until their current dominates the leakage. In the section on NMOS reverse body bias for SRAM TID mitigation, reverse body bias cuts off-state leakage by up to two orders of magnitude for a loss of 5 to 10% of on-current. The section on experimental results on 130 and 90 nm technologies irradiates two-edge NMOS to 1 Mrad(Si). In this macro, with edge_dvt at 0.2 V, the well at -0.6 V holds the array's hold leakage at 0.28 of its level at 0 V (worst at fs, 105 C) and keeps at least 0.864 of the cell read current (worst at ss), from the hold_leakage_ratio and read_current_ratio rows of the CI run of commit 0451786.

Area
----

The drawn bit column is 32.44 by 154.27 um (5,004 um2, ``make layout`` on commit 753e590), and it passed DRC, LVS and extraction in its own configuration in the CI run of commit 0451786. The columns do not yet abut, because the word lines end on one side.

The macro is not drawn beyond the column. The table below is an estimate from the blocks, not a layout.

.. list-table::
   :header-rows: 1

   * - Block
     - Basis of the estimate
     - um2
   * - 16 bit columns
     - 16 drawn columns side by side
     - 80,070
   * - gw_cal
     - 1,750 um2 of kit cells at the flow's 30% core utilisation
     - 5,830
   * - gw_ctrl, row drivers, code_out buffers
     - 876 um2 of kit cells at 70% and 160 hand-placed 1.8 V devices at 10 um2 each
     - 2,850
   * - gw_replica
     - 16 bit cells, 12 reference cells and gw_dcmp, 227 devices at 10 um2, 627 um2 of MIM and 114 um2 of kit cells at 70%
     - 3,100
   * - gw_bias
     - 75 5 V devices at 40 um2, 21 1.8 V devices at 10 um2, 65 resistor units of 48 um2, 531 um2 of MIM and 177 um2 of kit cells at 70%
     - 7,100
   * - Well decoupling
     - 6,300 um2 of MIM, placed over the array as its netlist says, so it adds no area
     - 0
   * - Macro
     - Sum, before routing between the blocks
     - about 99,000

The per-device areas (10 um2 for a 1.8 V device and 40 um2 for a 5 V device with its wiring), the 48 um2 resistor unit (0.35 by 23.8 um with its heads, on a 1.85 um pitch) and the 70% density of the kit cells outside gw_cal are assumptions. The kit-cell areas are the sums of the cells' sizes in the kit's library.

Verification results
--------------------

Every row of the specification is listed below with its worst figure over the corners that the row names. The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, R and C high), ff (105 C, 1.98 V, R and C low), sf (105 C, 1.98 V) and fs (-40 C, 1.62 V), each with the dose model at its higher level (edge threshold lowered by 200 mV). A row that sets its own temperature or code names it in the corner column. "Schematic, extracted column" means that every bit column is the extracted layout and every other block its schematic with estimated wire loads. The standby row simulates the routed gw_cal as kit cells, started in its done state at code 15, with cal_en high. The function, bitline and access rows hold cal_en low and tie gw_cal's outputs at that done state with kit tie cells, because gw_cal does not act there and the routed logic adds about 60% to a macro run.

.. include:: results_table.rst

In the same CI run the drawn column passed DRC, LVS and extraction in its own configuration, and LVS caught the planted open deep n-well. The calibration_yield row counts a seed as met when its code lies within one code of the model's target. At tt, ss and fs the target is 16 (no code meets it), so the seeds that hold code 15 there are counted as met although no calibration took place. Open items and rows not yet met are listed, with their best figures and reasons, in signoff/pending, which CI prints.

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

Both decisions settle within a nanosecond, and gw_cal captures them a whole clock period later. ``make calibrate`` runs the same circuit to done at tt, ss and ff, 105 C, in about 75 CPU-minutes a corner. No whole run is recorded. At tt, 105 C the second trial's window opens before the well has risen to code 3, the replica reads not leaky and the search goes on below the code at which it passes, so the calibration fails there. The chosen codes of the rtl bench and the model do not hold on transistors hot.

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
     - none chosen (printed as 100%)
   * - ss, -40 C
     - 1.16 uV
     - 1.16 uV (held line)
     - under 0.1%
     - none (16)
     - 15, unresolved
     - none chosen (printed as 100%)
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
     - none chosen (printed as 100%)

The calibration yield (seeds that end within 8 us and within one code of the target) misses its 90% at ff and sf. There the comparator's residual offset (9.6 mV sigma from dcmp_offset) and its noise estimate (about 1.1 mV) span several codes of droop difference near the target, so the chosen code scatters and some seeds end in cal_fail. In the model, at 27 C and -40 C the reference is not resolved in the first window, and every seed ends at code 15 without cal_fail, as the search intends. No code meets the target there (the model gives it as 16), and the bench prints a yield of 100% only because code 15 lies within one code of 16. Those seeds hold code 15 because the leakage is too small to resolve, and none of them is a calibration. At -40 C the agreement only shows that the model counts every path onto rbl, because the held line's current is the sum of the same cell currents. The model sweep page gives the calibration over temperature and dose.

Curves
------

.. figure:: cell_curves.png

   Hold current of one dosed cell (its supply and both bitlines) and its read current against the well voltage at 105 C.

.. figure:: well_settle.png

   The well from 0 V after the clamp release at codes 0 and 15, with the 25 mV bands around the targets (settle bench at tt, without the extracted columns' well capacitance). The code-step times are given under Special cases.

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
