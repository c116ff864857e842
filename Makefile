# grudge-well
PYTHON ?= python3
SIGNOFF ?= signoff
# Each whole-macro run holds about 3.9 GB and standby about 5 GB, so five at once fit in 24 GB.
SIGNOFF_JOBS ?= 5
CONFIG = signoff/grudge_well.toml
ARRAY_NETS = --bl 'xmacro.xarray.xcol{col}.bl' --blb 'xmacro.xarray.xcol{col}.blb' --wl 'xmacro.wl{row}' \
	--q 'xmacro.xarray.xcol{col}.q{row}' --qb 'xmacro.xarray.xcol{col}.qb{row}' --vss vss --vpw vpw
REPLICA_NETS = --columns 1 --rows 16 --tag replica --bl 'xmacro.xreplica.rbl' --blb 'xmacro.xreplica.rbl' --wl vss \
	--q 'xmacro.xreplica.q{row}' --qb 'xmacro.xreplica.qb{row}' --vss vss --vpw vpw
DROOP_NETS = --tag replica --q 'xreplica{col}.q{row}' --qb 'xreplica{col}.qb{row}' --bl 'xreplica{col}.rbl' \
	--blb 'xreplica{col}.rbl' --wl vss --vss vss --vpw 'vpw{col}'

.PHONY: all func check test signoff generated layout extract powerup crossings cellmargin rtl rtl-gates flow cal_netlist calibrate plots results model-sweep

all: func

# main job: the function bench at the typical corner, with its read-back table
func: generated
	$(SIGNOFF) sim $(CONFIG) func --corner tt --out build/func

# drawn bit column, its extracted netlist and its picture
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/gw_bitcol.gds

build/layout/gw_bitcol.gds: layout/gw_bitcol.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/gw_bitcol.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep "^gw_bitcol:" build/layout.log

extract: layout
	$(SIGNOFF) extract signoff/gw_bitcol.toml gw_bitcol

doc/gw_bitcol.png: build/layout/gw_bitcol.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/gw_bitcol.gds $@

# calibration logic benches in Icarus
rtl:
	bash logic/run_rtl.sh

# the same benches on the routed gate netlist with the kit's cell models
rtl-gates:
	bash logic/run_rtl.sh --gates

# tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# The drawn column's configuration runs beside the macro's on the cores that the macro's memory leaves idle.
signoff: layout
	@mkdir -p build/logs
	@status=0; for config in $(filter-out signoff/grudge_well.toml %.limits.toml,$(wildcard signoff/*.toml)); do \
		( $(SIGNOFF) run $$config -j 2 > build/logs/signoff_$$(basename $$config .toml).log 2>&1; \
		  echo $$? > build/logs/signoff_$$(basename $$config .toml).status ) & done; \
	echo "signoff run $(CONFIG)"; $(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; wait; \
	for config in $(filter-out signoff/grudge_well.toml %.limits.toml,$(wildcard signoff/*.toml)); do \
		name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/logs/signoff_$$name.log; \
		[ "$$(cat build/logs/signoff_$$name.status)" = 0 ] || status=1; done; exit $$status

# a whole calibration on transistors at three corners, 105 C, outside CI
calibrate: generated
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt,ss,ff --at temp=105 -j 3 --out build/calibrate

# the datasheet's plots
plots:
	$(SIGNOFF) sim $(CONFIG) cell_curves --corner tt,ss,ff,sf,fs --at temp=105 -j 2 --out build/plots/cell_curves
	$(PYTHON) tools/plot_cell_curves.py build/plots/cell_curves/spec/cell_curves --out doc/cell_curves.png \
		--run "commit $$(git rev-parse --short HEAD)"
	$(SIGNOFF) sim $(CONFIG) settle --corner tt --at code=0,15 -j 2 --out build/plots/settle
	$(PYTHON) tools/plot_well_settle.py build/plots/settle/spec/settle --out doc/well_settle.png \
		--run "tt, commit $$(git rev-parse --short HEAD)"

# results tables of the README and the datasheet from a sign-off run's values
VALUES ?= build/signoff
results:
	$(PYTHON) tools/render_results.py --config $(CONFIG) --config signoff/gw_bitcol.toml \
		--values $(VALUES)/grudge_well/spec/values.csv --values $(VALUES)/gw_bitcol/spec/values.csv \
		--run "$(RUN)" --rst doc/results_table.rst --readme README.md

# power-up, clock stop and code steps of the well bias, outside CI
powerup:
	$(SIGNOFF) sim $(CONFIG) powerup codestep --corner ss -j 2 --out build/powerup_ss
	$(SIGNOFF) sim $(CONFIG) powerup codestep --corner ff --at vdd=1.62 -j 2 --out build/powerup_ff

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS = benches/crossings.toml
crossings:
	$(SIGNOFF) sim $(CROSSINGS) iread leak saoff settle access --samples 5 -j 4 \
		--corner ff_low_supply,ss_rc_low,ff_rc_high --out build/crossings
	$(SIGNOFF) sim $(CONFIG) leak --corner ss,fs --at temp=-40 --out build/crossings_cold

# read disturb and write of the cell with mismatch, at both well levels, outside CI
cellmargin:
	$(SIGNOFF) sim $(CROSSINGS) rdisturb cwrite --samples 30 -j 4 --out build/cellmargin

# the model's calibration over temperature and dose at every corner, outside CI
# The table and plot are written even when points fail, so they list the failures, and the target then fails.
SWEEP_CORNERS = tt,ss,ff,sf,fs
SWEEP_TEMPS = -40,0,27,70,105
SWEEP_DOSES = 0,0.1,0.2
SWEEP_COMMAND = $(SIGNOFF) sim $(CONFIG) model_sweep --corner $(SWEEP_CORNERS) --at temp=$(SWEEP_TEMPS) \
	--at edge_dvt=$(SWEEP_DOSES) -j 2 --out build/model_sweep

model-sweep:
	@commit=$$(git describe --always --dirty --abbrev=7); echo "model-sweep on commit $$commit"; \
	$(SWEEP_COMMAND); status=$$?; \
	$(PYTHON) tools/model_sweep.py --runs build/model_sweep/spec/model_sweep --corners $(SWEEP_CORNERS) \
		--temps=$(SWEEP_TEMPS) --doses $(SWEEP_DOSES) --commit $$commit --command '$(SWEEP_COMMAND)' || status=1; \
	exit $$status

# generated bench files
STIMULI = $(foreach bench,func bldiff access standby,benches/$(bench)_stimulus.spice)

OVERLAYS = $(foreach bench,macro iread leak leak_probe droop droop_cells pumped colread curves calibrate model_dosed model_read model_window,benches/dose_$(bench).spice)

BOUNDS = benches/bound_settle.spice benches/bound_powerup.spice

generated: $(STIMULI) $(OVERLAYS) $(BOUNDS) cells/gw_cal.spice benches/cal_done.spice cells/gw_macro_idle.spice \
	cells/gw_macro_cal_supply.spice

# stock flow on the calibration logic, and its routed netlist taken into cells/
CAL_PORTS = clk rst_n cal_en clamp_rel leaky resolved code0 code1 code2 code3 done cal_fail \
	replica_pre_b replica_enable replica_sample replica_strobe vdd vss

flow:
	bash flow/run_flow.sh

cal_netlist:
	cp build/flow/gw_cal.v cells/gw_cal.v
	$(MAKE) cells/gw_cal.spice

cells/gw_cal.spice: cells/gw_cal.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py --verilog cells/gw_cal.v --out $@ --ports '$(CAL_PORTS)'

# the macro with gw_cal tied at its done state, for the benches that hold cal_en low
cells/gw_macro_idle.spice: tools/macro_idle.py cells/gw_macro.spice
	$(PYTHON) tools/macro_idle.py --macro cells/gw_macro.spice --out $@

# the macro with gw_cal's supply pin on a port of its own, for the standby bench's share of gw_cal
cells/gw_macro_cal_supply.spice: tools/macro_cal_supply.py tools/macro_idle.py cells/gw_macro.spice
	$(PYTHON) tools/macro_cal_supply.py --macro cells/gw_macro.spice --out $@

# gw_cal in its done state, from a gate-level run of the routed netlist
benches/cal_done.spice: tools/cal_state.py tools/verilog_to_spice.py cells/gw_cal.v cells/gw_cal.spice
	$(PYTHON) tools/cal_state.py --verilog cells/gw_cal.v --spice cells/gw_cal.spice --prefix xmacro.xcal --out $@

benches/%_stimulus.spice: tools/macro_stimulus.py
	$(PYTHON) tools/macro_stimulus.py --bench $* --out $@

benches/dose_macro.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out benches/dose_macro_array.spice $(ARRAY_NETS)
	$(PYTHON) tools/dose_overlay.py --out benches/dose_macro_replica.spice $(REPLICA_NETS)
	cat benches/dose_macro_array.spice benches/dose_macro_replica.spice > $@
	rm benches/dose_macro_array.spice benches/dose_macro_replica.spice

benches/dose_iread.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 1 --bl bl --blb blb --wl wl --q q --qb qb --vss vss --vpw vpw

# two columns, one of each checkerboard phase
benches/dose_leak.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 2 --bl 'xcol{col}.bl' --blb 'xcol{col}.blb' --wl 'wl{row}' \
		--q 'xcol{col}.q{row}' --qb 'xcol{col}.qb{row}' --vss vss --vpw vpw

# the leak bench's probe cell, which gives the split into parts
benches/dose_leak_probe.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 1 --tag probe --bl probe_vdda --blb probe_vdda --wl low \
		--q probe_q --qb probe_qb --vss vss --vpw vpw

benches/dose_colread.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 16 --bl xcol.bl --blb xcol.blb --wl 'wl{row}' \
		--q 'xcol.q{row}' --qb 'xcol.qb{row}' --vss vss --vpw vpw

# the datasheet's hold and read cells
benches/dose_curves.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 2 --rows 1 --tag curves --bl 'bl{col}' --blb 'blb{col}' --wl 'wl{col}' \
		--q 'q{col}' --qb 'qb{col}' --vss vss --vpw well

# the calibration benches' replica
benches/dose_calibrate.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 16 --tag replica --bl xreplica.rbl --blb xreplica.rbl --wl vss \
		--q 'xreplica.q{row}' --qb 'xreplica.qb{row}' --vss vss --vpw vpw

# three replicas on the wells of codes 0, 7 and 15
benches/dose_droop.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 3 --rows 16 $(DROOP_NETS)

# one dosed cell a code, each on its own supply and well
benches/dose_droop_cells.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 16 --rows 1 --tag cell --q 'cell_q{col}' --qb 'cell_qb{col}' \
		--bl 'cell_supply{col}' --blb 'cell_supply{col}' --wl vss --vss vss --vpw 'cell_well{col}'

# two replicas: one on the pumped well, one on a held well
benches/dose_pumped.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 2 --rows 16 $(DROOP_NETS)

# the model's one-cell runs: a dosed cell in replica hold and a dosed cell being read
benches/dose_model_dosed.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 1 --tag dosed --bl dosed_bl --blb dosed_blb --wl vss \
		--q dosed_q --qb dosed_qb --vss dosed_vss --vpw dosed_vpw

benches/dose_model_read.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 1 --tag read --bl read_bl --blb read_blb --wl vdd \
		--q read_q --qb read_qb --vss vss --vpw read_vpw

# the model's transistor window: one replica on a held well
benches/dose_model_window.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 16 --tag replica --q 'xreplica.q{row}' --qb 'xreplica.qb{row}' \
		--bl xreplica.rbl --blb xreplica.rbl --wl vss --vss vss --vpw vpw

# 1.8 V device bound and pump junctions of the settle bench
benches/bound_settle.spice: tools/device_bound.py benches/settle.sp benches/ctrl_clock.spice $(wildcard cells/*.spice)
	$(PYTHON) tools/device_bound.py --deck benches/settle.sp --instance xbias --instance xclock \
		--forward xbias.xpump --forward xbias.xcmp --out $@

# pump junctions of the power-up bench, with the clock running into the closed clamp
benches/bound_powerup.spice: tools/device_bound.py benches/powerup.sp benches/bias_harness.spice $(wildcard cells/*.spice)
	$(PYTHON) tools/device_bound.py --deck benches/powerup.sp --instance xbias \
		--forward xbias.xpump --forward xbias.xcmp --out $@
