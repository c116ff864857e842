# grudge-well
PYTHON ?= python3
SIGNOFF ?= signoff
# Each whole-macro run holds about 3.6 GB, so five at once fit in 24 GB.
SIGNOFF_JOBS ?= 5
CONFIG = signoff/grudge_well.toml
ARRAY_NETS = --bl 'xmacro.xarray.xcol{col}.bl' --blb 'xmacro.xarray.xcol{col}.blb' --wl 'xmacro.wl{row}' \
	--q 'xmacro.xarray.xcol{col}.q{row}' --qb 'xmacro.xarray.xcol{col}.qb{row}' --vss vss --vpw vpw
REPLICA_NETS = --columns 1 --rows 16 --tag replica --bl 'xmacro.xreplica.rbl' --blb 'xmacro.xreplica.rbl' --wl vss \
	--q 'xmacro.xreplica.q{row}' --qb 'xmacro.xreplica.qb{row}' --vss vss --vpw vpw
DROOP_NETS = --tag replica --q 'xreplica{col}.q{row}' --qb 'xreplica{col}.qb{row}' --bl 'xreplica{col}.rbl' \
	--blb 'xreplica{col}.rbl' --wl vss --vss vss --vpw 'vpw{col}'

.PHONY: all func check test signoff generated

all: func

# main job: the function bench at the typical corner, with its read-back table
func: generated
	$(SIGNOFF) sim $(CONFIG) func --corner tt --out build/func

# tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

# generated bench files
STIMULI = $(foreach bench,func bldiff access standby,benches/$(bench)_stimulus.spice)

OVERLAYS = $(foreach bench,macro iread leak droop droop_cells pumped,benches/dose_$(bench).spice)

generated: $(STIMULI) $(OVERLAYS)

benches/%_stimulus.spice: tools/macro_stimulus.py
	$(PYTHON) tools/macro_stimulus.py --bench $* --out $@

benches/dose_macro.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out benches/dose_macro_array.spice $(ARRAY_NETS)
	$(PYTHON) tools/dose_overlay.py --out benches/dose_macro_replica.spice $(REPLICA_NETS)
	cat benches/dose_macro_array.spice benches/dose_macro_replica.spice > $@
	rm benches/dose_macro_array.spice benches/dose_macro_replica.spice

benches/dose_iread.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 1 --rows 1 --bl bl --blb blb --wl wl --q q --qb qb --vss vss --vpw vpw

benches/dose_leak.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --bl 'xarray.xcol{col}.bl' --blb 'xarray.xcol{col}.blb' --wl 'wl{row}' \
		--q 'xarray.xcol{col}.q{row}' --qb 'xarray.xcol{col}.qb{row}' --vss vss --vpw vpw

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
