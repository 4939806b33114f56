CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all tuning test check signoff crossings duty-mismatch lock clean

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

# Duty cycle under mismatch at ss_cold and ff_hot, outside CI, one run a corner at a time
MISMATCH_SAMPLES ?= 30
MISMATCH_OUT := build/signoff/duty_mismatch
duty-mismatch:
	-signoff sim benches/mismatch.toml duty_sampled --corner ss_cold --samples $(MISMATCH_SAMPLES) -j 1 --out $(MISMATCH_OUT)_ss_cold & \
	signoff sim benches/mismatch.toml duty_sampled --corner ff_hot --samples $(MISMATCH_SAMPLES) -j 1 --out $(MISMATCH_OUT)_ff_hot; \
	wait
	$(PYTHON) benches/mismatch.py \
		"duty bench, $(MISMATCH_SAMPLES) samples a corner, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff || echo ' with local changes')" \
		$(MISMATCH_OUT)_ss_cold/spec/duty_sampled $(MISMATCH_OUT)_ff_hot/spec/duty_sampled > doc/duty_mismatch.txt
	cat doc/duty_mismatch.txt

lock:
	signoff lock

clean:
	rm -rf build spec
