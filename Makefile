CONFIG := signoff/recqmod.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim check test signoff blocks corners lock plots layout lte mismatch-long duty accuracy

# Chain transient at the typical corner
sim: layout
	signoff sim $(CONFIG) chain --corner tt

# Unit tests, then every sign-off configuration
check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# The lanes follow the cores that the machine has. From four cores up, two lanes
# run side by side: recqmod on all the cores, the other configurations one after
# another on two more. The second lane ends well before recqmod's, and its cores
# would stand idle for the rest of the run if recqmod left them free. Under four,
# every configuration runs in turn on all cores.
# The runs must not inherit this make's job server, because the flow bench
# calls the OpenROAD flow's own make.
CORES := $(shell nproc)
WIDE := $(shell [ $(CORES) -ge 4 ] && echo yes)
MAIN_CORES := $(CORES)
OTHER_CORES := $(if $(WIDE),2,$(CORES))
SIGNOFF_OTHERS := $(filter-out signoff/recqmod.toml,$(CONFIGS))
SIGNOFF_RUN = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run

signoff:
ifeq ($(WIDE),yes)
	@$(MAKE) --no-print-directory -k -j 2 --output-sync=target signoff-recqmod signoff-others
else
	@status=0; $(MAKE) --no-print-directory signoff-recqmod || status=1; \
	$(MAKE) --no-print-directory signoff-others || status=1; exit $$status
endif

.PHONY: signoff-recqmod signoff-others
signoff-recqmod:
	@echo "== signoff run signoff/recqmod.toml on $(MAIN_CORES) cores"
	@start=$$(date +%s); status=0; $(SIGNOFF_RUN) signoff/recqmod.toml -j $(MAIN_CORES) || status=$$?; \
	echo "== signoff/recqmod.toml: exit $$status after $$(( $$(date +%s) - start )) s"; exit $$status

signoff-others:
	@failed=0; for config in $(SIGNOFF_OTHERS); do \
		echo "== signoff run $$config on $(OTHER_CORES) cores"; \
		start=$$(date +%s); status=0; $(SIGNOFF_RUN) $$config -j $(OTHER_CORES) || status=$$?; \
		echo "== $$config: exit $$status after $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || failed=1; \
	done; exit $$failed

# Block benches at every corner
blocks:
	@for bench in lo_block bb_block rf_block; do \
		for corner in tt ss_cold ss_hot ff_hot; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

# Chain at every corner, one after another
corners:
	@for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim $(CONFIG) chain --corner $$corner || exit 1; \
	done

# Block benches at the crossed corners, one run after another (not part of check)
CROSSED := signoff/crossed.toml
CROSSED_SUPPLY := ss_cold_hv ff_hot_lv ff_cold_hv
CROSSED_RC := ss_cold_rlow ss_hot_rlow ff_hot_rhigh tt_rhigh tt_rlow
CROSSED_SKEW := sf_cold_lv sf_cold_hv sf_hot_lv sf_hot_hv fs_cold_lv fs_cold_hv fs_hot_lv fs_hot_hv
CROSSED_RUNS := $(CROSSED_SUPPLY:%=lo_block/%) $(CROSSED_SKEW:%=lo_block/%) \
	$(CROSSED_SUPPLY:%=bb_block/%) $(CROSSED_RC:%=bb_block/%) \
	$(CROSSED_SUPPLY:%=rf_block/%) $(CROSSED_RC:%=rf_block/%) \
	$(addprefix bias_block/,tt ss_cold ss_hot ff_hot $(CROSSED_SUPPLY) $(CROSSED_RC) $(CROSSED_SKEW)) \
	$(CROSSED_RC:%=dctest/%)

.PHONY: crossed
crossed:
	@failed=0; \
	for run in $(CROSSED_RUNS); do \
		bench=$${run%/*}; corner=$${run#*/}; \
		signoff sim $(CROSSED) $$bench --corner $$corner || failed=$$((failed + 1)); \
		log=build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner/run.log; \
		if grep -q '^bench_failures' $$log && ! grep -q '^bench_failures = 0$$' $$log; then \
			echo "$$bench $$corner: bench failures"; failed=$$((failed + 1)); \
		fi; \
	done; \
	echo "crossed corners: $$failed failed runs"; \
	test $$failed -eq 0

lock:
	signoff lock

# LTE-like multitone on transistors against the model at tt and ff_hot, about
# 75 minutes on 2 cores (not part of check)
lte: layout
	signoff sim $(CONFIG) lte --corner tt,ff_hot -j 2 --out build/lte
	$(PYTHON) doc/records.py lte build/lte/spec/lte/tt/command.log build/lte/spec/lte/ff_hot/command.log

# Chain against the clock's duty at tt and ss_cold (not part of check)
DUTY_CYCLES ?= 0.48,0.49,0.5,0.51,0.52
duty: layout
	signoff sim $(CONFIG) chain --corner tt,ss_cold --at duty=$(DUTY_CYCLES) -j 4 --out build/duty
	$(PYTHON) doc/records.py duty build/duty/spec/values.csv

# Chain against the delay of CLKN behind CLKP's complement at tt and ss_cold (not part of check)
.PHONY: legs
LEG_SKEWS ?= -30e-12,0,10e-12,20e-12,30e-12,60e-12
legs: layout
	signoff sim $(CONFIG) chain --corner tt,ss_cold --at skew=$(LEG_SKEWS) -j 4 --out build/legs
	$(PYTHON) doc/records.py legs build/legs/spec/values.csv

# Mid-band chain across the band at tt and ss_hot: f_LO of 1750, 1848, 1925 and 1980 MHz
# (the clock at 640, 676, 704 and 724 times the tone; not part of check)
.PHONY: mid-sweep
MID_CLOCK_RATIOS ?= 640,676,704,724
mid-sweep: layout
	signoff sim $(CONFIG) chain_mid --corner tt,ss_hot --at clock_ratio=$(MID_CLOCK_RATIOS) -j 4 --out build/mid_sweep
	$(PYTHON) doc/records.py band build/mid_sweep/spec/values.csv

# Step control of CI against the reference setting, side by side: the chain and the
# model bench at tt and ss_hot, and the first mismatch samples at ss_cold up to the
# worst sample of CI's 30 (not part of check)
ACCURACY_SAMPLES ?= 10
accuracy: layout
	signoff sim $(CONFIG) chain model --corner tt,ss_hot --at reference=0,1 -j $(CORES) --out build/accuracy
	signoff sim $(CONFIG) mismatch --corner ss_cold --samples $(ACCURACY_SAMPLES) --at reference=0,1 \
		-j $(CORES) --out build/accuracy_mismatch
	$(PYTHON) doc/records.py accuracy build/accuracy/spec build/accuracy_mismatch/spec

# Mismatch bench at ss_cold with more fixed-seed samples than CI, about 40 minutes on 3 cores
MISMATCH_SAMPLES ?= 100
mismatch-long: layout
	signoff sim $(CONFIG) mismatch --corner ss_cold --samples $(MISMATCH_SAMPLES) -j 3 --out build/mismatch_long
	$(PYTHON) doc/records.py mismatch build/mismatch_long/spec/values.csv

# Datasheet plots from the chain run at tt (run make sim first) and the layouts
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

plots: layout
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/layout_plots.py

# Drawn cells: layout/CELL.tcl draws build/layout/CELL.gds, Magic extracts it
# flat and layout/fold.py folds the fingers into build/layout/CELL.spice.
LAYOUT_CELLS := follower_quad mixer_switches
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_RAW := $(LAYOUT_CELLS:%=build/layout/%.magic.spice)
LAYOUT_NETLISTS := $(LAYOUT_CELLS:%=build/layout/%.spice)

layout: $(LAYOUT_GDS) $(LAYOUT_NETLISTS)

# Magic does not exit non-zero when a script stops on an error, so every
# step is judged by the file it must write.
$(LAYOUT_GDS): build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.draw.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.draw.log; echo "no $@"; exit 1; }

$(LAYOUT_RAW): build/layout/%.magic.spice: build/layout/%.gds layout/extract.tcl
	rm -f $@
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null >build/layout/$*.extract.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.extract.log; echo "no $@"; exit 1; }

$(LAYOUT_NETLISTS): build/layout/%.spice: build/layout/%.magic.spice spice/%.spice layout/fold.py
	$(PYTHON) layout/fold.py $< spice/$*.spice $@
