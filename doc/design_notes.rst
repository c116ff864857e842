Design notes
============

Each entry is a design failure met while building the macro: what failed, the cause, and the fix. Figures come from ngspice runs of the schematics unless a note names the extracted column.

Sense-amplifier decision read too early
    saoff at ss, -40 C gave a false offset of +6.2 mV at nominal matching. Within a few millivolts of balance the latch sits near 0.7 V for more than 1 ns, and the bench read dout 1.2 ns after sae. The bench now reads the decision 3 ns after sae, and the nominal offset is 0.2 mV. A real read sees far more than 120 mV, so only metastable inputs are affected.

Array leakage bench did not finish its operating point
    The whole-array leak run had not finished its operating point after 10 minutes with the default sparse solver. With ``.option klu`` the bench takes about 2.3 minutes.

Device currents read after a transient
    Reading ``@device[id]`` after a transient gave hundreds of nanoamperes where picoamperes were expected. The leak bench now saves the currents as vectors and averages them with ``meas``.

Measures of a second transient
    After a second ``tran`` in one deck, the first run's measures are only reachable as ``tran1.NAME``. The leak bench reads its zero-bias values that way.

Isolation gates left open in hold
    With iso low while the array is idle, a latched sense node holds one isolation PMOS across vdd, and one column's leakage at tt, 105 C rose from 4.0 to 14.6 nA at 0 V and from 0.56 to 11.1 nA at -0.6 V (a ratio near 0.76). The same sense node, left at 0 V, also shares its charge with a precharged bitline at the next clock rise. The isolation gates must be on whenever the column precharges.
    The fix keeps isolation open in every idle cycle (registered ce low) once sae has fallen, and keeps precharge on through idle cycles as well. The extra term moved isolation from a NAND3 to an AND-OR-invert gate, whose two-high PMOS stack slows clk fall to sae by about 0.08 ns at tt and 0.15 ns at ss. Clock fall to dout at ss is now 1.05 to 1.11 ns against its 1.2 ns budget.

Kit delay cell stops the simulator at ss
    sky130_fd_sc_hd__dlygate4sd3_1 stops ngspice at ss, -40 C, because its long hvt PMOS fails the model's parameter check as a fatal error. The word-line delay in gw_ctrl uses dlymetal6s2s_1 cells instead.

Replica comparator kept its previous decision
    A NAND latch hung directly on the StrongARM outputs loaded one side more through its conducting stack, and a correct 9 mV input came out wrong. Equal inverters now sit between the outputs and a NOR latch.

Replica comparator kickback decided the result
    The 2.5 um2 input pair kicked the floating 22 fF lines down to 0.8 V at the strobe, and a 5 mV input flipped with the solver. PMOS sampling switches and a delayed fire were not enough. 10 fF MIM sampling capacitors on the comparator inputs and a tail held at vdd during reset fixed it, and raised C_RBL to about 33 fF.

Replica droop bench with the dose devices at abstol 1e-18
    With the edge devices in place, the replica bench stopped with "Timestep too small" on the edge devices' gate-shift sources at abstol 1e-18, at tt and at ss. The bench was moved to abstol 1e-16 with gmin 1e-18, and below about 0.1 mV its integrated-current figure differed from the direct droop by 10 to 30%. It now runs at abstol 1e-17.

Integrated replica current rang
    Holding the bitline with an ideal 0 V source made the trapezoidal integration ring. A 10 kohm series resistor and a baseline taken after the release step fixed it.

Cross-coupled pump stalled near 0 V
    The first pump was cross-coupled and stalled near -0.02 V from a well at 0 V. Its switch gates took their drive from flying nodes held near the well, so the vss-side PMOS never turned on at a -0.1 to -0.6 V output. The pump now drives the vss-side PMOS from two small unloaded boost capacitors that swing from 0 to about -vdd, and drives the output NMOS gates from vdd down to the boost node.

Level shifters on the well stalled the pump
    Output-switch gate drivers built as level shifters on vpw dumped their crowbar current and gate charge into the well, and the pump stalled at -0.21 V. The gate drivers now run from vdd down to the boost node.

Comparator kickback on the divider tap
    On the bare tap, with about 200 kohm of source resistance, the strobe kicked the tap up by 0.28 V, so the comparator always asked for a stroke. The tap now carries 0.2 pF of MIM, and the reference input is fed from vss through 6 unit resistors with its own 0.2 pF, so both inputs see a similar kick.

Well diodes gave numerical current
    The kit's p-well to deep n-well and n+ to p-well diodes carry a near-zero series resistance at these areas. In an operating point they gave tens to hundreds of microamperes of false current on vpw, and in a transient they stalled the time step on fast nodes. The well junctions of the bias block and of the settle bench's load are now capacitors labelled as junction estimates, and the array's n+ junctions are off nfet_01v8 devices of the same drain areas.

Pump nodes start near vdd
    An operating point leaves the capacitor-only pump nodes (boost, flying and switch-body nodes) near vdd, which is no state the pump can reach. Every bench that holds the pump starts them at 0 V by .ic, as after a clamped start.

Macro transient ran twice
    A deck with both a ``.tran`` line and ``run`` in its control section is simulated twice by ngspice in batch mode, which doubled the cost of the function bench. The macro decks now start their transient from the control section alone.

Parameter measures failed at exit
    ngspice evaluates the netlist's measures again when a batch run ends, and a ``.meas ... param=`` line then fails to substitute its own result, so the figure read as failed. The macro decks now take their figures with control-section ``meas`` and ``let``, and keep netlist measures only for plain samples.

Forced cell states stalled the operating point at ss
    The access bench first set its three words by ``.ic`` on 512 storage nodes. At ss, -40 C the operating point was still in gmin stepping after 12 minutes. The bench now writes the three words before reading them, and its operating point converges at once.

Initial condition on a port net
    ``.ic`` on ``xmacro.xctrl.clamp_rel`` was ignored with a warning, because clamp_rel is a port of gw_ctrl and has no node of its own at that level. Initial conditions name a net at the level where it is internal (``xmacro.clamp_rel``).

Initial conditions with expressions
    ``.ic v(node)={vdd}`` with two such values on one line failed to parse. Forced high levels are written as 1.6 V, inside every corner's supply.

Sign-off runs killed for memory
    The first whole sign-off ran eight simulations at once, and the kernel killed all five function runs for lack of memory. Each whole-macro ngspice run holds about 3.6 GB, most of it the kit's device instances. The Makefile now runs signoff with five workers (SIGNOFF_JOBS), which fit in 24 GB.

Whole-macro operating point dominated the macro runs
    With 256 cell states set by .ic, the whole macro's operating point needed gmin stepping and took about 11 CPU-minutes at tt of the 13 that a 60 ns standby run cost (under load from other runs). The macro decks now start from their initial conditions without an operating point (``tran ... uic``). Every cell, bitline, supply and the well are set by .ic, and every other node starts at 0 V and settles in the idle cycles. A bldiff run on the extracted column at ss, 105 C takes 109 CPU-seconds.

Supply step lifted the well at the first point
    The first decks without an operating point set the cells and the well but not the supplies, which stepped from 0 V at the first time point. The drawn column puts 126 fF of deep n-well junction between vdd and the well in every column, and the step lifted the well from -0.6 V to -0.24 V before the first clock. vdd, vdda, vref and every bitline now start at their levels by .ic, and the well starts within 20 mV of -0.6 V.

Leak split read devices that extraction renumbers
    The leak bench split I(vdda) into channel, edge, junction and pull-up parts from the currents of cell 0 of column 0, named by their schematic instances. The extracted column renumbers its devices and names the output latch's nodes after their flattened path, so the bench stopped with an .ic syntax error. The parts now come from a probe cell on a supply of its own, biased as cell 0 of column 0, and the output latches are left to settle by themselves.

Cell junction estimates half the drawn areas
    Each generator device in the drawn column has a diffusion of its own, so no storage node or bitline contact is shared. The drawn junctions are about twice the first estimates (pull-down drains 0.244 um2 against 0.122 um2). gw_bitcell now carries the drawn areas, so schematic runs and the replica see them too. The hold-leakage ratio at fs, 105 C rose from 0.223 to 0.287.

Generated devices missing from the column layout
    The first column layout held wires and taps but no transistors, and LVS found no devices. A helper in the layout script was named snap, which replaced Magic's own snap command that the kit's device generators call, so every generated device failed without stopping the script. The helper is now on_grid, with a comment on the hazard.

Latch-up tap distance in the column periphery
    Magic's full rules flagged LU.2 and LU.3 (diffusion more than 15 um from a tap) on periphery rows with a tap at one end. Every periphery row now has a tap at both ends.

Column wiring far above the estimates
    The first drawn column took every net that leaves its row to metal3 spines on the left of the column. Extraction gave 118 fF of wiring on bl and 133 fF on blb against the 14 fF estimate, 34 fF on sa, and colread's sae to dout at ss, 105 C was 1.21 ns against 0.22 ns on the schematic. Signal spines now run over a terminal of their own net, and nets that do not overlap share a track. The wiring is 26 fF on each bitline and 16.5 fF on each sense node, and sae to dout at ss, 105 C is 0.47 ns.

Sense-amplifier offset from the column wiring
    On the extracted column saoff could not bisect, because +80 mV did not decide 1. With a 300 mV range and mismatch off, the offset at tt was +99.9 mV, and with every coupling capacitor moved to ground the decision was right. sa and sab coupled unequally to sae, the tail node and the bitline spines (0.7 to 2 fF each). Each periphery row is now its own mirror image with sa and sab exchanged, centred between the bitline spines, with the sae spine on the centre line and a fixed track order in the sense row. The nominal offset is -4.4 mV at tt, +2.1 mV at ss and -6.7 mV at ff, and the 30-seed sigma is 10.4 mV at tt and 10.5 mV at ff.

Column read bench relied on the output latch's start state
    colread first timed a falling dout on the read of a 0, but the latch starts wherever the operating point leaves it. At ss on the schematic it started low and the bench gave no figure. The bench now reads row 1 first, and requires dout high at 25 ns and falling after sae on row 0.

Level shifter could not flip on a pumped well
    At sf, -40 C, 1.62 V with the well at -0.6 V no shifter output flipped. The thick-oxide pull-up has only vdd of drive against a latch NMOS with vdd plus abs(vpw). Each latch NMOS now reaches vpw through a series thick NMOS gated like the pull-up of its side. While that pull-up is on, the series gate sits at vss and sees at most abs(vpw) of drive. Every copy now flips both ways within 1.9 ns at every corner, at both temperatures and supplies, and with the well at 0 V and -0.6 V.

Plate fell before the output switch conducted
    In the landed pump the plate fell two delays after drive and the output switch turned on three delays after, so the flying node swung toward minus vdd and forward-biased the output body by 0.55 to 0.82 V. The vss switch now opens and the output switch closes on one tap, and the plate falls three taps later through a weak 5 V driver. The output body sits on vpw, and the body switches were removed.

Floating flying node let the plate fall at once
    With the vss switch open and the output switch not yet on, the plate sees only the series capacitance and fell 0.8 V in 0.4 ns, which dragged the flying node 0.5 V below vpw. dlymetal6s2s_1 cells give only about 0.08 ns each at tt, so four of them were too short a gap. The plate now waits twelve cells behind drive, and the output-gate pull-up is W 3.

Output-gate driver drain forward-biased by its boost node
    When the driver's hold input fell on the same edge as the boost node rose, the gate lagged its boost p-well by 0.46 V. The boost nodes now rise behind small gates (inv_1, buf_1), so the gate rises first.

Boost node overshot vss
    A rising boost node overshot vss by 0.31 V while its restore PMOS was off. Both boost nodes now move on one tap, one down as the other rises, so the restore PMOS of the rising node is on.

Device bound shadowed by a control vector
    The settle control section defined a vector named low, and the bound include's v(low) read it instead of the net, which gave a false 2.41 V. No control vector in the deck is named after a net now.

Long delay cells replaced
    gw_pump's five dlygate4sd3_1 cells are replaced by twenty dlymetal6s2s_1 cells, the cells gw_ctrl uses.

Settle bench too slow for CI
    With gw_ctrl's divider lines, the pump's twenty delay cells and the extracted column, settle took 934 to 1209 CPU-seconds a run at a 0.2 ns step over 4.1 us, ten runs in all. The bench now runs at a 0.5 ns step bound and ends 3.3 us after the release. At tt code 15 it gives 1.52 us and 16.5 mV against 1.50 us and 14.7 mV, and at sf code 0 0.14 us and 17.0 mV against 0.12 us and 17.4 mV, in 688 and 637 CPU-seconds.

Replica passed on access leakage alone
    The first replica put only the access devices on its line, with a fixed 3.5 mV step on the reference. Access leakage falls 11 times from 0 to -0.6 V at tt, 105 C while the whole cell's falls 8.5 times, and the step does not follow leakage, so that replica chose code 4 at tt, 105 C against a target of 11. The replica cells now hang their supply and both bitlines on rbl, so the line carries the whole hold current.

Reference cell count moved with the cell junctions
    A reference cell of enclosed-layout NMOS simulated as nfet_01v8 at 1.5 um held 3.2 to 4.6 times a plain undosed cell at 105 C with the first junction estimates, so eight of them stood for twice the sixteen replica cells. With the drawn cell's junctions a plain cell holds more and the ratio fell to 2.2 to 3.4, and eight cells chose code 14 against 6 at ss. Sixteen cells chose 1 to 4 codes early at tt, ff and fs. Twelve cells give tt 7 against 10, ss 7 against 6, ff 10 against 11, sf 15 against 12 and fs 5 against 5. The ratio moves with the corner because the reference holds channel current while a plain cell holds more junction current, so no fixed count is right everywhere.

Reference line loaded twice as much as the replica line
    A reference cell loads its line with 11.8 fF against 5.8 fF for a bit cell, and rref also carries the trip preamplifier. A MIM capacitor on rbl matches the lines, 171.5 and 172.0 fF at tt, 105 C with twelve reference cells.

Comparator kickback with small store capacitors
    With 32 fF store capacitors, a 2.5/1.0 latch pair and the latch tail reset to vdd, firing pulled the floating latch gates from 1.8 V to 1.1 V, and -15.7 mV at the gates came out leaky. The latch pair is now 1.5/0.5, the tail is not reset, and the store capacitors are 50 fF.

Two latches fired together shifted the droop decision
    Firing the droop and trip latches on one edge gave the droop decision 1.3 mV of offset at nominal matching (tt, 105 C), because the trip latch kicks rref through its preamplifier. The droop latch now fires on strobe rise and the trip latch on strobe fall, both held until sample falls. The nominal offset is -0.17 mV at tt and -0.04 mV at ss, 105 C.

Preamplifier still settling at the store
    With 100 kohm loads and 100 fF store capacitors the preamplifier settled in about 10 ns, so the release step was still settling when the outputs were stored, and the trip read 3.7 to 4.2 mV in the droop bench. The loads are now 50 kohm at twice the current with 50 fF, about 3 ns.

Replica droop bench operating point with gmin 1e-18
    With cell states given by .nodeset, gmin stepping and source stepping failed, and the fallback left every cell at q = qb drawing about 7 uA. The bench sets cell states by .ic and takes every hold current as the mean over 0.6 to 1.0 us of the transient. At abstol 1e-18 the transient stopped at 6.8 ns on an edge device's gate-shift source, so the bench runs at 1e-17.

Trip decision on floating lines
    The trip channel compares rref with a node held on 1 pF. When the lines float, the trip latch's kick moves rref far more than the held node through the preamplifier's gate-drain capacitance. With floating lines the trip read -4.45 mV at tt, 27 C, and the droop bench flags every window at tt, 27 C as resolved although rref falls 0.15 mV. This is not fixed and stays in the pending list.

Power-up clock at half amplitude
    The first power-up bench added two clock pulse trains through equal resistors into one node, so the clock swung only half the supply and the clamp was never released. The two trains are now voltage sources in series.

Bitline periphery leaked in hold
    At ss, 105 C with the lower dose (edge_dvt 0.1) the hold ratio was 0.557 on the schematic and 0.556 on the extracted column (commit b5c6e37). Of the 2.81 nA of I(vdda) at -0.6 V, 0.78 nA was periphery on the precharged bitlines and 1.82 nA was cell junction, and neither follows the well. A column held alone on the schematic put 48.5 pA a column in the periphery, all of it n+ diffusion and channel in the substrate, fed from vdda through the bitlines and the open isolation gates:

    .. list-table::
       :header-rows: 1

       * - Part, one column (pA)
         - Commit b5c6e37
         - Commit d14790b
       * - Sense pair drains on sa and sab
         - 8.0
         - 8.0
       * - Sense pair current into the tail (tail channel)
         - 21.2 (13.5)
         - 15.7 (8.0)
       * - Isolation NMOS junctions
         - 10.0
         - 10.0
       * - Write-enable drains and channels
         - 9.3
         - 5.1
       * - Periphery
         - 48.5
         - 38.8

    The figures are from the periphery_leak bench (``signoff sim signoff/grudge_well.toml periphery_leak --corner ss --at temp=105 --at edge_dvt=0.1 --schematic``), those before the change from a first version of the same deck. The bench needs ``--schematic``, because extraction renumbers the devices.

    The write-enable devices are now W 0.5, half the data devices, and the sense tail is L 0.3. A stack of two tail devices at L 0.15 left 5.5 pA in the tail, because its middle diffusion leaks 2.8 pA, so it was not kept. The drawn column keeps its size (5,004 um2) and passes DRC and LVS.

    Isolation by PMOS pass gates alone was tried first (commit 2d3e0c8) and taken out again (commit d14790b). It removed the isolation junctions and gave 0.527 on the schematic and 0.537 on the extracted column, but it cannot restore a sense node that the previous read left low. When isolation opens, that node shares charge with the precharged bitline, and once the bitline is below the PMOS threshold nothing pulls the node further. In colread at ss, -40 C, sab stayed at 0.34 V with blb at 0.93 V on the read of a 0, so the read came out wrong, and access at ss gave no figure. The NMOS of the transmission gate is what completes that restore.

    .. list-table::
       :header-rows: 1

       * - leak at ss, 105 C
         - Commit b5c6e37
         - Commit d14790b
       * - edge_dvt 0.1, schematic column
         - 0.557 (periphery 0.78 nA)
         - 0.543 (periphery 0.62 nA)
       * - edge_dvt 0.1, extracted column
         - 0.556 (periphery 0.77 nA)
         - 0.552 (periphery 0.72 nA)

    Each figure is from ``signoff sim signoff/grudge_well.toml leak --corner ss --at temp=105 --at edge_dvt=0.1``, with ``--schematic`` for the schematic rows. The extracted periphery stays above the schematic's because each generator device in the drawn sense row has diffusions of its own.

    The rows that the change could move were run on commit d14790b, on the extracted column, with ``signoff sim signoff/grudge_well.toml BENCH`` unless the table names another configuration. At the higher dose the hold ratio at ss, 105 C is 0.222. The bit cell did not change, so iread was not run.

    .. list-table::
       :header-rows: 1

       * - Run
         - Figure
         - Before (CI run of commit 9e4f4b5 unless named)
       * - access ``--corner ss``
         - 12.23 ns, clock fall to dout 2.18 ns
         - 12.22 ns, 2.17 ns
       * - bldiff ``--corner ss --at temp=105``
         - 1648 mV
         - 1648 mV
       * - saoff ``--corner ff --samples 30``
         - sigma 10.24 mV (-24.3 to +17.6 mV)
         - 10.47 mV
       * - colread on signoff/gw_bitcol.toml, ``--corner ss --at temp=-40,105``
         - 1641 and 1648 mV, sae to dout 487 and 469 ps
         - 1648 mV at 105 C
       * - cwrite on benches/crossings.toml, ``--samples 5`` (fs, both well levels)
         - 0.059 to 0.078 ns
         - 0.048 to 0.070 ns (30 seeds, commit fd35c1a)
       * - func ``--corner tt``
         - 512 bits
         - 512 bits

    cwrite and func ran on commit 2d3e0c8, whose write driver and sense tail are those of commit d14790b but whose isolation was PMOS alone. func was not repeated with the transmission gate restored.

    The lower dose still misses a third, and the periphery alone cannot close it. With no periphery current at all the cells give 2.03 nA over 4.27 nA, a ratio of 0.476, because the cell junctions hold 1.82 nA (7.1 pA a cell) at both well levels. A third needs that junction current halved as well, which shared storage and bitline diffusions in the drawn cell would give. The sense drains and tail (about 24 pA a column) could move from vdda to vdd with a precharge of the sense nodes and the tail from vdd while sae is low, which would also let PMOS-only isolation restore its nodes. Neither was tried.

Flying node kicked by its own switches
    The first pump with both switch gates on cross-coupled boost pairs lifted each flying node 0.39 V above vss as its vss switch opened, and pulled it 0.37 V below vpw as its output switch opened (a plain ngspice deck of gw_pump alone, not kept in the project, at ff with the well held at -0.6 V through 1 kohm, 170 ns). Between the two phases a flying node floats with about 20 fF to ground, because its plate floats too, and the opening switch's channel charge and the rising gate edges land on it. Each flying node now carries 32 fF of MIM to vss and the vss switches are W 6 instead of W 10, which holds the kicks to 0.15 V. The capacitor swings only between vss and vpw, so it costs about 15% of the stroke at code 15 (6.2 to 5.2 uA into the held -0.6 V well in the same deck) and little at code 0.

Data pin of the pump flop kicked its driver below vss
    With the boost-pair stage in place, the largest junction forward bias at ss, code 15 was 0.29 V on the xor2_1 output that fed the state flop's data pin (settle, commit d080b37). The flop's clock edge couples back through its data input onto the weak xor2_1 output. The state flop is now an edfxbp_1 whose enable pin takes pump_en and whose data pin takes its own Q_N, so no separate gate drives the data pin.

Pump flop started against its forced output
    The pump's idle initial conditions forced drive low but left the state flop's master and slave free. In a 0.4 us cut of the settle deck at ff, code 0 (commit d080b37), the operating point settled the flop at drive high with drive held low, so the first time point stepped drive up against the state that the other pump nodes were given. The idle include now forces the flop's master and slave nodes too.

Trapezoidal ringing read as overshoot
    In a 0.4 us cut of the settle deck at ff, code 0, drive read -0.168, +0.107, -0.050 and +0.031 V at successive time points after a flop edge, and pump_en and the phase nets rang the same way. A sign that alternates at every point is numerical, because these nodes carry only resistance and capacitance. With ``.option method=gear`` the same cut gave v18_max 2.071 V instead of 2.205 V, and the ringing was gone. The settle bench now integrates with Gear. The cut took 114 CPU-seconds against 139, but whole settle runs took 547 to 879 CPU-seconds against 455 to 574 before.

Clock fall to dout over its stage budget
    On the extracted columns at ss (1.62 V, -40 C) clock fall to the slowest dout was 2.18 ns against the 1.2 ns stage budget, 1.46 ns of it to sae (2.17 and 1.44 ns in the CI run of commit 9e4f4b5). The access bench now prints every stage of that path at the half-supply crossings, and the ordering margins with it. The extracted column puts 9 to 13 fF of wiring a column on iso, iso_b and sae and 3.8 fF on each word line, so those nets carry 100 to 350 fF, about three times the estimates. Every rising edge of the path (iso_off, iso_b, sae) came from a kit cell, whose PMOS is the hvt device and weaker than pfet_01v8 of the same width. The output latch nodes in gw_dout carry 7 to 8 fF of wiring each against 0.84 um gates, so the latch took 0.55 ns from its set input to dout.

    The fix has three parts:

    - The isolation gate (iso_off), the iso_b driver, the sae NAND and the sae driver in gw_ctrl are built from nfet_01v8 and pfet_01v8. sae is driven by a two-stage taper, an 8 um NMOS stack into a 32 um PMOS and 8 um NMOS inverter, for about 330 fF.
    - The word line falls sooner, because iso must wait for it. Each row driver discharges its word line through 4 um instead of 1 um and lifts its gate through 3 um instead of 1 um, and wl_en comes from nand3_4 and inv_8. An inv_12 on wl_en loaded the NAND3 so much that the word line fell 24 ps later than with inv_8.
    - The output latch and its set and reset stacks are widened from 0.84 to 1.5 um, and the output inverter from 0.65/1.3 to 1.3/2.6 um, in gw_dout and in the drawn column alike. The column grows from 154.3 to 156.2 um in height. Magic's full rules and the KLayout deck give no markers, and LVS matches.

    The isolation gate's pull-up sets the margin between the word line and iso. With 6 um PMOS, clock fall to dout was 1.10 ns but iso fell only 2 ps after the word line (build/access_e_ss). With 3 um, the margin was 0.20 ns and dout 1.24 ns (build/access_f_ss, also with the inv_12). Both runs were of working states that were not committed. The 4 um in use gives 0.12 ns at ss, 0.05 ns at sf (1.98 V, 105 C) and 0.037 ns at ff, where the margin is smallest. Before the change iso fell 12.5 ps ahead of the word line at ff (build/access_base_ff, commit 54f8b3d, clock fall to dout 0.98 ns), so the old chain broke that order at the fast corner. The sense enable still waits for iso_b, which turns off 0.04 ns after iso at ss and 0.014 ns after it at sf. The path from clock fall to a rising dout has 9 stages (iso_off, iso_on, iso_b, sae_b, sae, set_b, data, data_b, dout).

    Figures from ``signoff sim signoff/grudge_well.toml access --corner ss`` on the extracted columns. The bench of commit 54f8b3d prints every figure below except iso to iso_b, which is taken from the same run's crossings:

    .. list-table::
       :header-rows: 1

       * - Stage at ss (ns)
         - Before (commit 54f8b3d, build/access_base2_ss)
         - After (commit 1ca5f31, build/access_g_ss)
       * - Clock fall to wl_en
         - 0.189
         - 0.180
       * - wl_en to the word line
         - 0.348
         - 0.148
       * - Clock fall to iso_off
         - 0.277
         - 0.251
       * - iso_off to iso_b
         - 0.585
         - 0.242
       * - iso_b to sae_b
         - 0.214
         - 0.078
       * - sae_b to sae
         - 0.382
         - 0.127
       * - sae to the latch input (set_b)
         - 0.168
         - 0.095
       * - Latch input to dout
         - 0.551
         - 0.374
       * - Clock fall to sae
         - 1.458
         - 0.698
       * - Clock fall to the slowest dout
         - 2.177
         - 1.167
       * - Read access (read_access row)
         - 12.23
         - 11.22
       * - Word line to iso (ordering margin)
         - 0.063
         - 0.123
       * - iso to iso_b
         - 0.263
         - 0.041
       * - iso_b to sae
         - 0.596
         - 0.206
       * - Word line to pre_b
         - 1.030
         - 0.819

    Other runs on commit 1ca5f31:

    .. list-table::
       :header-rows: 1

       * - Run
         - Figure
       * - access ``--corner sf``
         - clock fall to dout 0.64 ns, word line to iso 0.050 ns, iso to iso_b 0.014 ns, iso_b to sae 0.117 ns
       * - access ``--corner fs``
         - clock fall to dout 0.90 ns, word line to iso 0.101 ns, iso to iso_b 0.023 ns, iso_b to sae 0.162 ns
       * - access ``--corner ff``
         - clock fall to dout 0.55 ns, word line to iso 0.037 ns, iso to iso_b 0.010 ns, iso_b to sae 0.105 ns
       * - colread on signoff/gw_bitcol.toml ``--corner ss`` (105 C)
         - 1648 mV, sae to dout 323 ps (469 ps in the periphery leakage entry above)
       * - standby ``--corner tt``
         - 28.0 uA (26.0 uA from vdd), against 27.9 uA in the CI run of commit 9e4f4b5
       * - func ``--corner tt``
         - 512 bits

Settle load carried half the drawn cell junctions
    The settle bench loaded the well with one extracted column and the other 15 columns as two off devices with the first junction estimates (0.305 and 0.427 um2 a cell), which are half the drawn areas. The drawn cell, whose devices share no diffusion, has 0.609 um2 of n+ at vdda (storage node and both bitline contacts) and 0.853 um2 at vss a cell. Both devices now carry the drawn areas and perimeters of all 256 cells, and the extracted column is gone from the bench, because its periphery sits in the substrate and adds nothing to the well but run time. At tt, fs and ff, code 15 the settle times are unchanged to 1 ns (1.762, 2.283 and 1.682 us), the ripple moved from 10.32 to 10.34, 24.4 to 26.0 and 12.5 to 12.7 mV, and a run takes 260 to 285 CPU-seconds instead of 578 (``signoff sim signoff/grudge_well.toml settle --corner C --at code=15``, commit cbf53c0 for the new load, against commit cf308b2 at the same 1 ns step bound).

Well slow to settle with the divider resistors low
    At ss, -40 C, 1.62 V with resistors and capacitors at their low corner (a crossing) the well reached the code 15 band 3.26 us after the release, past the 3 us of the settle row (``signoff sim benches/crossings.toml settle --corner ss_rc_low --at code=15``, commit cbf53c0). At -0.6 V the divider draws about 2 uA from vref into the well, half of what the pump delivers at ss, and it draws more as the resistors fall while the flying capacitors shrink with them. The unit resistor is now 23.8 um long (25 kohm) instead of 15.86 um (16.7 kohm), in the divider and in the comparator's reference leg, so the divider takes two thirds of the current and the leg ratios stay as they were. The same case now settles in 2.32 us. At the five sign-off corners and both codes the settle time is 0.12 to 1.92 us (fs, code 15), the ripple 9.2 to 14.1 mV, the forward bias 0.147 to 0.185 V, and the largest 1.8 V device voltage is unchanged (2.076 V at sf), from ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N`` on the schematic with the new divider (commit 0d95a06).

Widened output latch raised the extracted hold leakage at fs
    The wider output latch of commit 1ca5f31 (gw_dout and the drawn column) failed the hold-leakage row in the CI run of commit 6ee95a2: at fs, 105 C the ratio was 0.463 against one third, because the leak bench's periphery share of I(vdda) rose from about 0.6 nA to 3.16 nA at 0 V and 4.37 nA at -0.6 V on the extracted column. The schematic of the same commit gave 0.274, and the extracted column with that commit reverted gave 0.279 (``signoff sim signoff/grudge_well.toml leak --corner fs --at temp=105``, with ``--schematic`` for the first). The leak bench lets the output latches start from its operating point, and a latch left between its states there is the likely path, but the cause was not found in the time left. The widening is reverted, so clock fall to dout is again over its 1.2 ns budget at ss, while the control and row-driver changes of the same work stay.

gw_cal left the replica lines floating after done
    The first cut of gw_cal left replica_pre_b high after its last window, so the replica lines floated after done while every other replica control was low. The testbench's check of the controls at done failed in every case. The last decision now also clears replica_pre_b, so the lines are held at their precharge level after done, as in reset and idle.

Calibration bench hung under the planted search fault
    With the wrong-trial-bit patch applied, the testbench waited without a bound for a fifth window that the faulty search never opened. Its time-out then stopped the simulator with an error, and signoff reported logic_bench as giving no value instead of failing, which does not count as catching the fault. Every wait in the testbench is now bounded by a cycle count and counts a failure when it runs out, so the faulty design gives 175 failures (``signoff run signoff/grudge_well.toml --only spec --items logic_bench`` in a patched copy of commit a4bee7a).

Routed calibration logic slowed the macro benches
    With the routed gw_cal (206 kit cells, 2,004 devices) in gw_macro, the standby run at tt grew from about 9 to 19 CPU-minutes (on a loaded machine) and from 3.9 to 5.0 GB, because each kit device instance carries its own model copy. Five macro runs at once would no longer fit in memory, and CI would pass 60 minutes. gw_cal acts only in standby, where it starts in its done state, so func, bldiff and access now simulate ``cells/gw_macro_idle.spice``, which ``tools/macro_idle.py`` writes from gw_macro with the gw_cal instance replaced by kit tie cells at its done state (code 15, every flag and replica control low). standby keeps the whole gw_macro with the routed logic.

Done state of gw_cal lost at the first point
    The first standby run with the routed gw_cal gave 57.1 uA against 40. Only the storage nodes of gw_cal's flops had initial conditions, and every other node started at 0 V, so the buffered reset and the flops' clock inverters started low and rewrote the state within 0.5 ns. The search then ran with its clock and the replica preamplifiers on, while done and the code still read high, and gw_cal alone drew 27 uA. ``tools/cal_state.py`` now sets every inner node of gw_cal (each flop's master, slave and clock inverters, and every cell output) to its level in a gate-level run to done, and the same run of gw_cal alone draws 8.8 uA. standby then gave 37.96 uA (``signoff sim signoff/grudge_well.toml standby --corner tt``, commit f2cb309). done and code_out still read high with the state lost, so standby now also fails when replica_enable, replica_sample, replica_strobe or gw_cal's gated clock rises after its start. With the old initial conditions the bench stops on that check, and with the new ones it passes at 37.96 uA (the standby deck of commit 5913a77, on a copy holding the old initial conditions and on the project itself).

Clock buffers ahead of gw_cal's clock gate ran after done
    gw_cal gated its state clock with a latch and an and2 gate written in the RTL. Clock-tree synthesis took both as sinks of clk and built a tree to each (two buffers to the and2 gate, three to the latch) with three delay buffers to balance them, so eight of the twelve clock buffers sat ahead of the gate and kept switching after done. gw_cal alone in its done state, clock running, drew 8.84 uA at tt, 27 C, and standby was 37.96 uA against 40. gw_cal now instantiates the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, at clk. It is clk's only load, so the tree buffers only the gated net (three buffers and one dummy load, none ahead of the gate), and gw_cal alone draws 0.36 uA in done (both figures from a one-off deck of gw_cal with the initial conditions of ``tools/cal_state.py``, averaged from 200 to 800 ns as standby does). The stock flow gives no route violations, worst setup slack 10.81 ns and hold slack 0.20 ns over both corners (4.02 and 0.13 ns before), and 200 cells instead of 206 (``make flow``, commit cb479ae against 753e590). Both Icarus benches give the same output as before on the RTL and on the routed netlist, and the planted search fault still gives 175 failures.
    standby now gives 29.61 uA at tt, of which gw_cal draws 0.36 uA (``signoff sim signoff/grudge_well.toml standby --corner tt``, commit 69ae6b1, 365 CPU-seconds against 415 before). To measure that share, the bench simulates ``cells/gw_macro_cal_supply.spice``, which ``tools/macro_cal_supply.py`` writes from gw_macro with gw_cal's supply pin moved to a port of its own, and feeds that port from a second source at vdd. A 0 V ammeter between vdd and the port made the first 60 ns take 474 CPU-seconds instead of 51, so it was dropped.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the corners that the specification's ranges allow beyond the sign-off's own (``benches/crossings.toml``, ``make crossings``). Slow and cold at 1.62 V, sf hot at 1.98 V and fs cold at 1.62 V are the sign-off's ss, sf and fs corners, so CI runs them. Every figure below is from ``signoff sim benches/crossings.toml`` on commit 275ad38, with the drawn column extracted where a bench holds it and the rest on the schematic. No block stopped working at these corners, and the settle row was missed once, as the second table shows.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 105 C, 1.62 V
     - ss, -40 C, 1.62 V, R and C low
     - ff, 105 C, 1.98 V, R and C high
   * - iread (ratio)
     - 0.913
     - 0.864
     - 0.948
   * - leak at 105 C (ratio)
     - 0.147
     - 0.224
     - 0.158
   * - saoff, 5 seeds (mV)
     - -14.9 to +3.4
     - -7.6 to +11.5
     - -17.6 to +2.0
   * - access (ns, clock fall to dout)
     - 11.40 (1.35)
     - 12.21 (2.16)
     - 11.02 (0.97)

The level shifters are held at every process corner at both temperature and supply ends by the shifter_flip row in CI.

settle and droop ran at the same three corners on the cross-coupled pump (``signoff sim benches/crossings.toml settle droop --corner ff_low_supply,ss_rc_low,ff_rc_high``, commit cf308b2, bias block and replica on the schematic, column extracted). At ss with R and C low the well reached the code 15 band 3.24 us after the release, past the 3 us of the settle row, which the longer divider resistors fixed (see the note above). The power-up bench's ff, 1.62 V case now settles within the row, at 2.84 us.

.. list-table::
   :header-rows: 1

   * - settle, code 0 / code 15
     - ff, 105 C, 1.62 V
     - ss, -40 C, 1.62 V, R and C low
     - ff, 105 C, 1.98 V, R and C high
   * - Settle (us)
     - 0.222 / 2.842
     - 0.225 / 3.244
     - 0.122 / 1.282
   * - Ripple (mV)
     - 12.5 / 25.0
     - 12.9 / 7.1
     - 14.6 / 11.0
   * - Forward bias (V)
     - 0.158 / 0.159
     - 0.199 / 0.137
     - 0.163 / 0.163
   * - Largest 1.8 V device voltage (V)
     - 1.708 / 1.713
     - 1.891 / 1.891
     - 2.074 / 2.074
   * - droop search, chosen and target code
     - 10 and 10
     - no figure
     - 9 and 11

At ss with R and C low the droop transient stopped at 1.049 of its 1.06 us on an edge device's gate-shift source, the abstol fault that signoff/pending lists, so that corner gave no code. These settle runs still loaded the well with one extracted column and the other columns' first junction estimates.

Other runs outside CI, on the same commit unless named:

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - leak at ss and fs, -40 C (``make crossings``)
     - ratio 0.659 and 0.671, at the simulator's floor: gmin across every junction carries most of the 6 pA of I(vdda), so cold hold-leakage figures are simulator-limited
   * - leak at ss, 105 C, edge_dvt 0.1 (lower dose)
     - ratio 0.552 on the extracted column (commit d14790b), 0.556 before the periphery was cut (commit 60415b5): junction 1.82 nA and periphery 0.72 nA of I(vdda) do not follow the well
   * - rdisturb at sf, 1.98 V, 105 C, 30 seeds at each well level (``make cellmargin``)
     - no cell flipped; read bump 228 mV mean, 11 mV sigma, 254 mV worst, at both well levels (commit fd35c1a, with the first junction estimates)
   * - cwrite at fs, 1.62 V, -40 C, 30 seeds at each well level (``make cellmargin``)
     - every cell written, 0.048 to 0.070 ns from word-line rise to the flip (commit fd35c1a)

Power-up, clamp and clock stop
------------------------------

``make powerup`` runs the bias block with gw_ctrl's divider and release (benches/bias_harness.spice) from a cold start: vref rises 0.9 us before vdd, rst_n rises 1.5 us after vdd, the clock starts 5 us after rst_n at code 15, bias_en falls 2 us later, the clock stops 0.3 us after that, bias_en rises again with the clock stopped, and the clock restarts 0.3 us later. Figures from ``signoff sim signoff/grudge_well.toml powerup`` on commit e8f94cd, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.62 V
     - ff, 105 C, 1.62 V
   * - Well above vss before the clock, vref leading vdd (V)
     - 0.178
     - 0.255
   * - Settle to within 25 mV of -0.6 V from the clock start (us)
     - 1.81
     - not within 2 us (-0.545 V at 2 us)
   * - Well with bias_en low, clock running, then stopped (mV)
     - 1.22
     - 1.88
   * - Peak clamp current (uA)
     - 551
     - 398
   * - bias_en fall to the well within 25 mV of vss (ns)
     - 54.9
     - 54.2
   * - Clamp release with bias_en high and the clock stopped (mV)
     - 0.57
     - 0.71
   * - Settle again after the clock restarts (us)
     - 1.80
     - not within 2.1 us

At ff, 105 C, 1.62 V the pump's smaller strokes at the low supply against the hot well load leave the well 55 mV short of the code 15 target 2 us after the clock starts. The settle row is judged at ff with 1.98 V, where the well settles in 1.44 us, so this crossing is listed in signoff/pending.

The code-step bench (``benches/codestep.sp``, also under ``make powerup``) starts the clock at code 0, then steps to code 15, back to 0, to 1 and back to 0. Each figure is the time from the code change to the last exit from the 25 mV band around the new target. The calibration waits are taken from the slowest of them. Figures from ``signoff sim signoff/grudge_well.toml codestep --corner ss`` and ``--corner ff --at vdd=1.62`` on commit b5c6e37, schematic, with the pump before its cross-coupled power stage:

.. list-table::
   :header-rows: 1

   * - Step
     - ss, -40 C, 1.62 V
     - ff, 105 C, 1.62 V
   * - Code 0 to 15 (us)
     - 1.70
     - 2.04
   * - Code 15 to 0 (us)
     - 2.99
     - 1.95
   * - Code 0 to 1 (ns)
     - 47
     - 22
   * - Code 1 to 0 (ns)
     - 14
     - 5
   * - Well past the target, 0 to 15 and 15 to 0 (mV)
     - 6.6 below, 9.5 above
     - 0.3 below, 8.9 above
   * - Well above vss before the clock (mV)
     - 49.5
     - 44.6

A step toward 0 V is slow when cold, because only the divider current and the array's leakage lift the well once the comparator stops the pump. A one-code step takes tens of nanoseconds because the band is wider than most of the step.

Both cases were run again on the cross-coupled pump and the 25 kohm divider unit (``signoff sim signoff/grudge_well.toml powerup codestep --corner ss`` on the circuits of commit dcfe683, and ``codestep --corner ff --at vdd=1.62`` on commit 3aaa4c4, whose bias block is the same; schematic). powerup was not run again at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.62 V
     - ff, 105 C, 1.62 V
   * - Code 0 to 15 (us)
     - 1.68
     - 2.06
   * - Code 15 to 0 (us)
     - 4.41
     - 2.89
   * - Code 0 to 1 (ns)
     - 0, the well was already inside the code 1 band
     - 63
   * - Code 1 to 0 (ns)
     - 79
     - 4
   * - Well past the target, 0 to 15 and 15 to 0 (mV)
     - 6.0 below, none above
     - 2.0 below, 6.0 above
   * - Well above vss before the clock, vref leading vdd (V)
     - 0.141
     - not run
   * - Settle to within 25 mV of -0.6 V from the clock start (us)
     - 1.73
     - not run
   * - Peak clamp current (uA) and bias_en fall to the well within 25 mV of vss (ns)
     - 551 and 55.9
     - not run

The longer divider resistors carry less current, so at ss the step toward 0 V slowed from 2.99 to 4.41 us (about 0.11 V/us). At ff, 105 C the array's leakage helps lift the well, and the same step takes 2.89 us (about 0.17 V/us). At that hot rate a four-code step toward 0 V takes about 0.77 us (a calculation, four fifteenths of the 2.89 us step), just inside the calibration's second wait of 0.8 us, but only on this bench's well, which leaves out the extracted columns' well capacitance; on the array's load the wait is too short (see Calibration waits too short for the array's well). At -40 C the well is still rising when that window opens, and in the model the reference is not resolved in the first window, so the search ends there and the cold shortfall does not reach a second trial. The first run also stopped on a fault of the bench's own: a step that starts inside its new band left no exit from the band to measure. The bench now counts such a step as taking no time.

Well lifted at the start of every macro deck
    In func at tt the well, started at -0.6 V, rose to -0.389 V by 270 ns and needed until 1.3 us to come back, so most reads ran on a well of -0.4 to -0.5 V and standby averaged over the pump's recovery. A 300 ns cut of the func deck with the pump's nodes saved showed the cause. The transient starts from initial conditions, so the kick nets of the pump started at 0 V and stepped to their logic levels at the first point. kick_out_b's step of vdd coupled through the lift capacitor and left out_gate_b at well + 2 vdd instead of well + vdd. At the first strokes that gate fell only to +1.1 V, so side b's output switch stayed on beside its vss switch for 20 ns and fed about 57 uA from vss into the well. The pump's idle state (benches/pump_idle.spice) now also sets the phase gates, kick nets and plates to their levels for drive low. With it the well stays between -0.616 and -0.569 V over the whole func run at tt, and the run still reads 512 of 512 bits (640 against 630 CPU-seconds; ``signoff sim signoff/grudge_well.toml func --corner tt``, before on commit 753e590 and after with this change). settle starts with the well clamped, and its figures at tt, codes 0 and 15, did not move (1.562 us, 9.66 and 13.26 mV, 0.151 V of forward bias).

Array leakage bench too slow for the planted fault
    The leak bench held all 16 extracted columns, about 3,400 devices, and took 53 to 60 CPU-seconds a corner. A planted fault reruns its row at every corner one after another, after the rows, and the short pull-up's five leak runs took most of the 14.6 minutes of CI's fault check. At nominal matching every even column holds what column 0 holds and every odd column what column 1 holds, so the bench now simulates those two columns and scales their current by eight. A run takes 2.2 CPU-seconds. The ratios at 105 C moved from 0.14651 to 0.14652 (tt), 0.22189 to 0.22201 (ss), 0.14828 to 0.14828 (ff), 0.12468 to 0.12542 (sf) and 0.27938 to 0.2795 (fs), from the 16-column bench on commit 753e590 to the pair on commit a6306d4 (``signoff sim signoff/grudge_well.toml leak --corner tt,ss,ff,sf,fs --at temp=105``, extracted column). The short pull-up still fails the row at four of five corners (0.169 to 0.996). An instance of the extracted column with m=8 was tried first, but ngspice ignored m on that instance: one column with m=2 drew exactly the current of one column.

Pump stroking into the closed clamp
-----------------------------------

With bias_en low and the clock running, the comparator still found the clamped well above its target, so the pump kept stroking into the clamp. Each stroke pulled the well about 13 mV below vss. The power-up bench stopped the clock 0.3 us after bias_en fell and never showed it. gw_bias now gates the pump's enable with clamp_rel (an and2_1 ahead of the clamp's level shifter), so the pump stops as soon as clamp_rel falls, before the clamp gate moves. A stroke under way finishes its phase, and the pump rests as it does between strokes, with one side precharged and the other delivering. The power-up bench now runs the clock for 2.2 us after bias_en falls and prints the band of the clamped well from 100 ns after the fall until the clock restarts, and the largest forward bias of the pump and comparator junctions (benches/bound_powerup.spice, written by tools/device_bound.py).

The gate alone (commit b2fefc5) raised the ripple of settle at tt, code 15 from 9.66 to 12.12 mV. The pump's flop samples the comparator decision on a clock that rises 1.14 ns after clk at tt, while the decision arrives 0.68 to 1.02 ns after clk, so the 0.13 ns of the gate moved some decisions to the next stroke. The phase now passes an equal and2_1 with one input tied high (commit 480fe8b), and the ripple is 9.35 mV. These timings come from settle at tt, code 15 on commits cc51dca and b2fefc5, run again with the waveforms written.

Figures from ``signoff sim signoff/grudge_well.toml powerup`` at ss and at ff with ``--at vdd=1.62``, schematic. Before the fix is the new bench on the old cells (commit cc51dca), after is commit 480fe8b. The clamped forward bias starts 100 ns after the fall in the run before the fix, and at the fall in the run after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, before
     - ss, -40 C, after
     - ff, 105 C, 1.62 V, before
     - ff, 105 C, 1.62 V, after
   * - Clamped well, highest and lowest (mV)
     - 0.83 and -13.35
     - 0.84 and -0.32
     - 1.28 and -13.08
     - 1.32 and -0.01
   * - Largest forward bias while clamped (V)
     - 0.178
     - 0.148
     - 0.164
     - 0.168
   * - Largest forward bias over the run (V)
     - 1.147
     - 1.129, at 7.52 us
     - 0.956
     - 0.984, at 7.52 us
   * - bias_en fall to the well within 25 mV of vss (ns)
     - 55.9
     - 50.1
     - 55.5
     - 50.2
   * - Settle from the clock start (us)
     - 1.73
     - 1.75
     - not within 2 us
     - not within 2 us

The largest forward bias over the run is not met before or after the fix. It is set by the first strokes after the power-up release (xboost_hold_a or xboost_hold_b), when a boost node that should sit at -vdd starts from vss and is kicked above it. Before the fix those first strokes went into the clamp, and now they follow the release, with about the same result. The settle bench starts the pump in its warm state, so it does not see this. Note that in these runs bias_en falls on a clock rise, ahead of the pump's flop, so no stroke was under way when the clamp closed. With bias_en falling 3 ns after the clock rise, after the flop's edge (``--at t_bias_off=9.503u``, commit 480fe8b), the clamped well stayed within 0.84 and -0.30 mV at ss and 1.32 and 0.07 mV at ff, and the clamped forward bias was 0.141 V at ss and 0.155 V at ff. Whether the comparator called for a stroke in that cycle was not checked.

The resting pump also decays at hot corners. A pump-only deck (kit models at ff, 105 C, 1.62 V, gw_pump as in commit 480fe8b, the well held at 0 V, run outside the repository) lost 0.51 V of the lifted output-switch gate in 200 us at rest, through the off xlift_hold_b, and the first stroke then took that gate 0.42 V below the well. After 20 us at rest the gate fell 0.14 V below the well, as in a warm stroke. At ss, -40 C the gate held within 3 mV for 200 us. Before the fix this was reached only with the clock stopped, and now a clamp held for more than about 0.1 ms at a hot corner reaches it as well. Both need a rest state that keeps every lifted or boosted node at a safe level, which this change does not provide.

settle holds its rows with the gate. Figures from ``signoff sim signoff/grudge_well.toml settle``, schematic, before the fix on commit cc51dca and after it on commit 480fe8b:

.. list-table::
   :header-rows: 1

   * - Run
     - t_us, before and after
     - ripple_mv, before and after
     - pump_forward_v, before and after
   * - tt, code 0
     - 0.143 and 0.162
     - 13.26 and 13.05
     - 0.147 and 0.147
   * - tt, code 15
     - 1.562 and 1.563
     - 9.66 and 9.35
     - 0.151 and 0.151
   * - ss, code 0
     - not run and 0.165
     - not run and 12.57
     - not run and 0.196
   * - sf, code 0
     - not run and 0.142
     - not run and 14.09
     - not run and 0.159

The last CI run (commit 2eb4e3d, on the same bias block as commit cc51dca) gave 0.1882 V of pump forward bias at ss, code 0 and 14.12 mV of ripple at sf, code 0.

Function run too long for CI
    CI took 72 min 56 s, and the five function runs held about 130 of its 230 CPU-minutes of decks. Alone on the machine a function run takes 10.5 CPU-minutes at tt (630 CPU-seconds, 3.85 GB), so most of CI's 26 CPU-minutes a run came from seven runs sharing the memory bus. A 400 ns cut of the deck spent 68% of its time loading the device equations and took 5.7 Newton iterations for each of 1,732 time points, about 75 points in every clock cycle, of which about 18 are the 1 ns step bound between edges. The well's rise at the start (see above) was mended, but the run's CPU did not move (640 against 630 CPU-seconds at tt).
    Looser integration was tried and not adopted. ``.option trtol=14`` cut the CPU by 14 to 20% (tt 537 against 627, ss 615 against 760, ff 498 against 619 CPU-seconds, three runs at once), and every bit still read back within 5 mV of the default run, but the well's lowest level moved from -0.618 to -0.637 V at ff, the device bound from 2.162 to 2.182 V and the write current at ss from 322 to 312 uA. reltol 2e-3 saved 15% of the iterations, abstol 1e-10 and vntol 1e-5 3%, and a 2 ns step bound none. These are ``signoff sim signoff/grudge_well.toml func --corner tt,ss,ff`` with and without the option on commit 3771cc2, and 400 ns cuts of the tt deck for the other options. The memory of a run is set by the kit's model, which holds about 1 MB for each transistor instance whatever its size (200 and 400 identical nfet_01v8 took 227 and 422 MB), so 5,600 instances hold 3.85 GB and a function run cannot come under 3 GB without dropping parts of the macro. CI now saves its time elsewhere: the standby row runs right after the function rows instead of last, the leak bench and with it the planted short pull-up take seconds, and gw_cal's clock gate cut standby's own run. One .ci/run on a clean clone of commit 0451786 then took 20 min 59 s, with 91.3 CPU-minutes of decks (the function runs 626 to 776 CPU-seconds each) and 54 s of planted faults.

Pump's first stroke forward-biased a boost-hold junction
    At power-up every boost node of the pump starts at vss. In the pump's rest state side a's vss-switch kick is low, where its boost node should sit at -vdd, so the first stroke after the release kicked that node from vss to about +vdd. Its hold PMOS (xboost_hold_a, drain on the boost node, n-well at vss) only turns on once side b's boost node falls, a gate later, and until then the drain junction carried the kick at 1.129 V of forward bias at ss, -40 C and 0.984 V at ff, 105 C, 1.62 V (powerup, commit 480fe8b). The vss-switch kicks are now nand2_2 gates of the phase and clamp_rel, so both kicks stay high while the clamp is closed and every boost node rests at vss with its kick high. After the release each boost node's first move is down to -vdd, as in a running pump. A 2.6 us cut of the power-up deck at ss showed what is left: both kicks now rise with vdd during the supply ramp and couple both boost nodes up to 0.953 and 0.956 V at 1.74 us through about 0.16 uA of junction current. Side b's kick rose with vdd before the change as well, under the larger first-stroke figure. The largest forward bias of the run fell to 0.956 V at ss (at 1.74 us, in the ramp) and 0.632 V at ff (at 1.71 us), the clamped band and the clamp's closing are unchanged (0.84 to -0.33 mV and 50.3 ns at ss, 1.32 to -0.01 mV and 50.2 ns at ff), and settle at every corner and both codes still meets its rows (1.924 us at fs code 15, 14.08 mV at sf code 0, and 0.210 V of forward bias at ss code 0 against 0.223 V before). These are ``signoff sim signoff/grudge_well.toml powerup --corner ss`` and ``--corner ff --at vdd=1.62``, and ``settle --corner tt,ss,ff,sf,fs --at code=0,15``, schematic, on commit 637421f. At ff the bench still stops on its own check that the well settles within 2 us of the first release, as it did before the change.

Calibration and well timing on the array's well load
----------------------------------------------------

Calibration waits too short for the array's well
    gw_cal waits a fixed time before each window: 0.8, 0.4 and 0.2 us before trials 2 to 4. A step toward 0 V is lifted only by the divider's current (1.36 uA at tt, settle with a print of i(vvref), commit 753e590) and the array's leakage, into the well's whole capacitance: the decoupling, cwell_array and the extracted columns' well capacitance that gw_macro puts on vpw. The waits were judged on the codestep bench, whose well carries cwell_array and the junction devices but not the extracted columns, and on the rtl bench, whose well rises at the first pump's rate. A whole calibration on transistors at tt, 105 C on the array's well load, run outside the project and not recorded here, passed code 7 in its first trial as cal_trial does; the second trial's window at code 3 then opened before the well had risen to its code, the replica read not leaky, and the search went on below the code at which the replica passes. No fix is built yet. The datasheet says that the waits are fixed and that this case fails, and the open items gw_cal and pump_reruns hold it.

Room-temperature search does not end at code 15
    The search ends at once with code 15 only when the reference is not resolved after the first window, and the model ends every seed that way at 27 C and below. On transistors at tt, 27 C the first window at code 7 reads resolved, as replica_resolved_trip in the open items already gives for every window at tt, 27 C, so the search goes on to further trials. The line differences there are a fraction of a millivolt and come from the release step, the precharge device and the well ripple rather than from leakage, so the code the search ends on, and whether cal_fail rises, are arbitrary. No fix is built yet; the datasheet says that this case fails, and keeps its statement about code 15 to searches that end there.

Well timing taken without the columns' well capacitance
    The settle, codestep and powerup benches hold the bias block with cwell_array and the junction devices on vpw, but not the extracted columns' well capacitance, so their settle, code-step and clamp times are shorter than the macro's. The datasheet gives those figures with that condition; they were not run again with the columns' load.

Standby with the kit's cells as schematic netlists
    The standby bench simulates the kit's standard cells from their schematic netlists, without their layout parasitics. The clocked cells (gw_ctrl's phase and clamp flops, the pump's phase delay chain and edge gate, gw_cmp's clocking) draw more current with those parasitics, so the standby figure holds only for schematic kit cells. The datasheet gives it with that condition; no run with extracted kit cells is in the project.
