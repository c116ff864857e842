# grudge-well

grudge-well is a 16-word by 16-bit SRAM macro on SKY130 that holds the configuration and fault log of a radiation-tolerant point-of-load power chip. Total ionizing dose opens an edge leakage path along the trench edge of every NMOS. The macro cuts that leakage with reverse body bias on the bit-cell NMOS, which sit in an isolated p-well (vpw) inside a deep n-well. An on-chip regulated charge pump holds the well at one of sixteen levels from -0.1 V to -0.6 V, and a replica column with a dynamic comparator tells how much bias the array needs (Clark 2008, "Total ionizing dose effects and area efficient mitigation for SRAM", section on NMOS reverse body bias).

Every block is hand-written SPICE on the SKY130 kit and simulated in ngspice. The bit column is drawn with a Magic script from the kit's device generators, and every bench that holds a column simulates its extracted netlist. The calibration state machine and the Python model are not built yet, so the bias code comes from the code_in pins.

```
 addr[3:0] din[15:0] we ce clk                                   vref (1.2 V)
     |        |      |  |   |                                       |
 +---v--------v------v--v---v---+     +------------------------------v-----------+
 | gw_ctrl: input registers,    |     | gw_bias                                   |
 | clock gate, predecode,       |     |  gw_divider (res_high_po, 4-bit) -> tap   |
 | phase timing (pre_b, wl_en,  |     |  gw_cmp (clocked, tap vs vss) -> pump_en  |
 | iso, sae, wen), clk/2        |     |  gw_pump (cross-coupled, 2 x MIM) -> vpw  |
 +--+------------------+--------+     |  gw_clamp + gw_lvlshift (vpw to vss)      |
    | 16 x gw_rowdrv   | column ctrl  +----+-----------------^--------------------+
    v                  v                   | vpw              | code[3:0], clamp_rel
 +--------------------------------+        |            +-----+-----------------+
 | gw_array: 16 x gw_bitcol       |<-------+----------->| gw_replica: 16 cells, |
 |  each: 16 x gw_bitcell, gw_pre,|   (one p-well)      | WL off, RBL + RREF,   |
 |  gw_iso, gw_wdrv, gw_sa,       |                     | gw_dcmp -> leaky      |
 |  gw_dout                       |                     +-----------------------+
 +---------------+----------------+
                 v dout[15:0]
```

## Results

Figures come from one `.ci/run` on a clean clone of commit d167ba4 (2026-12-21, 52 min 38 s). The bit column is the extracted layout in every row that holds it (function, hold leakage, bitline differential, sense offset, read access and standby). The well rows load the bias block with the drawn junctions of the whole array. Every other block is simulated from its schematic with estimated junction areas and wire loads, so signoff labels the rows "schematic". Each figure is the worst over the corners that the row names, with the dose model at its higher level (edge threshold lowered by 200 mV).

| Row | Limit | Figure | Worst corner | From |
|---|---|---|---|---|
| function_typical | 512 bits | 512 bits | tt | extracted column |
| function | 512 bits | 512 bits | every corner | extracted column |
| hold_leakage_ratio | at most 0.3333 | 0.279 | fs, 105 C | extracted column |
| read_current_ratio | at least 0.75 | 0.864 | ss | schematic cell |
| bitline_differential | at least 120 mV | 1649 mV | ss, 105 C | extracted column |
| sense_offset_sigma | at most 15 mV | 10.24 mV | ff, 30 seeds | extracted column |
| read_access | at most 14 ns | 11.37 ns | ss | extracted column |
| well_settle_time | at most 3 us | 1.92 us | fs, code 15 | schematic, drawn cell junctions as load |
| well_ripple | at most 30 mV | 14.1 mV | sf, code 0 | schematic, drawn cell junctions as load |
| standby_current | at most 40 uA | 29.2 uA | tt | extracted column |
| shifter_flip (project row) | at most 3 ns | 1.90 ns | ss, 105 C, 1.62 V, well at 0 V | schematic |
| pump_forward_bias (project row) | at most 0.3 V | 0.188 V | ss, code 0 | schematic |
| column_bitline_differential (drawn column) | at least 120 mV | 1648 mV | ss, 105 C | extracted |
| model_droop_agreement | at most 20% | not built | | model |
| calibration_yield (stretch) | at least 90% | not built | | model |
| logic_bench, logic_reset, flow rows | 0 failures, no negative slack | not built | | logic |

The drawn column passes DRC (KLayout deck and Magic's full rules) and LVS, and the planted open deep n-well is caught by LVS. It is 32.4 by 154.3 um (5,004 um2). Open items, with their reasons and best figures, are listed in `signoff/pending`, and CI prints that list. The 1.8 V device-voltage bound is among them: settle prints 1.82 to 1.92 V at tt, ss and fs and 2.07 to 2.08 V at ff and sf against 1.98 V.

Read access splits into the 10 ns high phase of the clock and 1.31 ns from clock fall to the slowest output at ss (0.69 ns of it to sae), which is over the plan's 1.2 ns stage budget (signoff/pending). The well stays within +10.0 mV and -9.7 mV of its target once settled, against the 25 mV settling band. Standby current splits into 28.1 uA from vdd, 1.26 uA from vref (the divider) and under 0.2 uA from vdda.

A whole `signoff run signoff/grudge_well.toml` is about 230 CPU-minutes of simulation in that run: 123 for the five function runs, 44 for the ten settle runs, and 16 or less for each other bench. Each whole-macro run holds about 3.9 GB, so the Makefile runs five at once. That CI run used four workers beside four other simulations for most of its length and took 76.5 minutes of wall time; on an otherwise idle 8-core machine with five workers the sign-off is estimated at 60 to 65 minutes.

## Commands

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, Python 3 with numpy, scipy and pytest, a Python with the klayout module in `$PYTHON_EXE`, and `signoff`, the project's sign-off tool. `signoff` is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make func` | writes and reads the checkerboard and its complement at 50 MHz at the typical corner, and prints the read-back table and `bits_correct` |
| `make check` | runs the Python tests, draws the column, then runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the bit column into `build/layout/gw_bitcol.gds` |
| `make powerup` | runs the power-up and code-step benches of the well bias at ss (-40 C) and at ff (105 C), both at 1.62 V |
| `make crossings` | runs the short benches at the crossings of the supply, temperature and passive ranges (`benches/crossings.toml`) |
| `make cellmargin` | runs read disturb at sf and write at fs over 30 mismatch seeds at both well levels |

`.ci/run` installs what is missing, makes the Python environment in `build/venv`, runs `make check`, and prints each run's CPU time, `signoff/pending` and its own wall time. The last three targets are longer than CI allows, and their results are recorded in doc/design_notes.rst.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock; word lines rise on its rise, sensing starts on its fall |
| ce, we | in | access enable and write enable, registered on clk rise |
| addr[3:0], din[15:0] | in | word address and write data, registered on clk rise |
| dout[15:0] | out | read data, held until the next read |
| cal_en | in | 1 lets the calibration logic choose the code after reset; must be held at 0 until that logic exists |
| code_in[3:0] | in | bias code, code n targets -0.1 V - n x 33.3 mV |
| bias_en | in | 0 clamps the well to vss (the 0 V reference state), 1 regulates it |
| rst_n | in | asynchronous reset; the well is clamped while it is low |
| done, cal_fail, code_out[3:0] | out | calibration finished and failed (both held low for now), code in use |
| vref | in | 1.2 V reference at the top of the well divider |
| vdd, vdda, vss | supply | periphery, n-wells and deep n-well; cell PMOS sources and bitline precharge; ground |
| vpw | out | well monitor, no load beyond a probe |

## Operating the macro

Hold rst_n low while vdd ramps, and never let vref lead vdd: with vdd at 0 the divider pulls the well toward vref, and in the power-up bench a vref that leads vdd by 0.9 us lifts the well 0.18 V (ss, -40 C) to 0.26 V (ff, 105 C) above vss before the clock starts. Raise rst_n and bias_en with the clock running. The clamp is released by a flop clocked by clk two cycles after it has seen both high, and from a well at 0 V the pump reaches its target within the settle time in the table.

The pump runs only while clk runs. Bring bias_en low before you stop clk, because the clamp closes on bias_en without a clock, within 55 ns and with up to 0.55 mA of clamp current. With the clock stopped, raising bias_en leaves the clamp closed until the clock runs again. With the clock stopped and the clamp open, the divider lifts the well through 0 V in a few microseconds and forward-biases the cell junctions.

Array hold leakage is the current of vdda. The isolation junctions of the deep n-well carry a current of vdd, which is not folded into the array figure.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the levels above (gw_array, gw_bias, gw_macro) |
| layout/ | the Magic script that draws gw_bitcol, and the script that renders its picture |
| benches/ | one ngspice deck a bench, the generated stimulus and dose files, and the read-back script |
| tools/ | generators of the committed bench files |
| signoff/ | grudge_well.toml (the macro), gw_bitcol.toml (the drawn column), the copies of the locked limits, and pending |
| tests/ | pytest tests of the generators and measurements; cases/ holds inputs written here |
| doc/ | design review, design notes and the attempts on rows not met |

All 16 columns of the macro are the extracted column in every macro bench, with its wiring and junction capacitance, so no column is carried as an estimated load. The replica column, the row drivers, the control and the well bias are still schematics with estimated wire loads.

The dose model is part of the benches only. `tools/dose_overlay.py` reads the bit cell and adds, beside every cell NMOS of the array and the replica, an nfet_01v8 of the same size with m = 0.2 whose gate is raised by the corner parameter edge_dvt (0.2 V for the higher dose). `make generated` rewrites every generated bench file.
