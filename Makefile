CONFIG := signoff/recqmod.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim check test signoff blocks corners lock plots

# Chain transient at the typical corner
sim:
	signoff sim $(CONFIG) chain --corner tt

# Unit tests, then every sign-off configuration
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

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

lock:
	signoff lock

# Datasheet plots from the chain run at tt (run make sim first)
plots:
	$(PYTHON) doc/plots.py
