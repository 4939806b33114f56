CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all tuning test check signoff lock clean

all: tuning

# Tuning table of the whole VCO at the typical corner
tuning:
	signoff sim signoff/vco.toml tuning --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

lock:
	signoff lock

clean:
	rm -rf build spec
