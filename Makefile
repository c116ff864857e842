# grudge-well
PYTHON ?= python3
SIGNOFF ?= signoff
# Each whole-macro run holds about 3.6 GB, so five at once fit in 24 GB.
SIGNOFF_JOBS ?= 5
CONFIG = signoff/grudge_well.toml
ARRAY_NETS = --bl 'xmacro.xarray.xcol{col}.bl' --blb 'xmacro.xarray.xcol{col}.blb' --wl 'xmacro.wl{row}' \
	--q 'xmacro.xarray.xcol{col}.q{row}' --qb 'xmacro.xarray.xcol{col}.qb{row}' --vss vss --vpw vpw
REPLICA_NETS = --columns 1 --rows 16 --tag replica --bl 'xmacro.xreplica.rbl' --blb vdda --wl vss \
	--q 'xmacro.xreplica.q{row}' --qb vdda --vss vss --vpw vpw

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

OVERLAYS = $(foreach bench,macro iread leak droop,benches/dose_$(bench).spice)

BOUNDS = benches/bound_settle.spice

generated: $(STIMULI) $(OVERLAYS) $(BOUNDS)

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

# two replicas: one droops freely, one is held for its integrated current
benches/dose_droop.spice: tools/dose_overlay.py cells/gw_bitcell.spice
	$(PYTHON) tools/dose_overlay.py --out $@ --columns 2 --rows 16 --q 'xreplica{col}.q{row}' --qb vdda \
		--bl 'xreplica{col}.rbl' --blb vdda --wl vss --vss vss --vpw vpw

# 1.8 V device bound and pump junctions of the settle bench
benches/bound_settle.spice: tools/device_bound.py benches/settle.sp $(wildcard cells/*.spice)
	$(PYTHON) tools/device_bound.py --deck benches/settle.sp --instance xbias --instance xcol --instance xclock \
		--forward xbias.xpump --forward xbias.xcmp --out $@
