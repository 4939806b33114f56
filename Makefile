CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all tuning test check signoff crossings lock clean

all: tuning

# Tuning table of the whole VCO at the typical corner
tuning:
	signoff sim signoff/vco.toml tuning --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# Crossings of the corners, outside CI, one bench at a time
CROSSING_BENCH ?= startup
CROSSING_CORNER ?= ff_hot_rwcs
crossings:
	signoff sim benches/crossings.toml $(CROSSING_BENCH) --corner $(CROSSING_CORNER)

lock:
	signoff lock

clean:
	rm -rf build spec
