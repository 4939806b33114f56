CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all tuning test model-test model-params layout pex rules picture plots datasheet check signoff crossings crossings-all duty-mismatch slow-ramps lock clean

all: tuning

# Tuning table of the whole VCO at the typical corner, on the extracted core
tuning: pex
	signoff sim signoff/vco.toml tuning --corner tt

test:
	$(PYTHON) -m pytest -q tests

# Self-checking Icarus testbench of the real-number model, with the long supply-ramp record
MODEL_BUILD := build/model
model-test:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -I model -o $(MODEL_BUILD)/vco_tb.vvp model/vco.sv model/vco_tb.sv > $(MODEL_BUILD)/iverilog.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/iverilog.log; test $$status -eq 0 && test ! -s $(MODEL_BUILD)/iverilog.log
	vvp -n $(MODEL_BUILD)/vco_tb.vvp > $(MODEL_BUILD)/vco_tb.log 2>&1; status=$$?; cat $(MODEL_BUILD)/vco_tb.log; test $$status -eq 0
	grep -q "^MODEL TEST PASS" $(MODEL_BUILD)/vco_tb.log

# Typical-corner parameters of the model for its testbench, from a run of the model bench at tt. The run's exit
# status also holds the row model_shipped, which judges the committed file that this target replaces, so the target
# requires instead that the run printed every other row of the bench as met and wrote the fitted parameters.
MODEL_RUN := build/signoff/model_params
model-params: pex
	mkdir -p build/signoff
	signoff sim signoff/vco.toml model --corner tt --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1; \
		echo "signoff sim exit status $$?" >> $(MODEL_RUN).log; cat $(MODEL_RUN).log
	grep "^row " $(MODEL_RUN).log | grep -v "^row model_shipped, " > $(MODEL_RUN).rows
	test -s $(MODEL_RUN).rows && ! grep -v "^row [a-z_]*, met on " $(MODEL_RUN).rows
	test -s $(MODEL_RUN)/spec/model/tt/vco_params.svh
	( echo "// Copied by make model-params from the model bench's run at tt. Do not edit."; \
		cat $(MODEL_RUN)/spec/model/tt/vco_params.svh ) > model/vco_params_tt.svh

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Drawn core, written to build/gds by Magic run in its own folder
layout: build/gds/vco_core.gds

build/gds/vco_core.gds: layout/vco_core.tcl
	mkdir -p build/magic build/gds
	rm -f $@
	cd build/magic && VCO_GDS=../gds/vco_core.gds magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/vco_core.tcl > magic.log 2>&1
	test -s $@

# Extracted core for the benches of the whole VCO, with the fingers of each device merged as the schematic has them
pex: build/pex/vco_core.spice

build/pex/vco_core.spice: build/gds/vco_core.gds layout/merge_fingers.py layout/vco_core_wires_empty.sp spice/vco_core.sp spice/vco_delay.sp
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice $@

# Picture of the drawn core for the design notes
picture: layout
	klayout -zz -r doc/layout_picture.py -rd gds=build/gds/vco_core.gds -rd png=doc/vco_core_layout.png

# Datasheet plots in doc/plots from a finished run of signoff/vco.toml, which this target reads and never starts
PLOT_RUN ?= build/signoff/vco
PLOT_NAMES ?=
PLOT_CORNERS ?=
plots: picture
	$(PYTHON) doc/plots.py --run $(PLOT_RUN) $(if $(PLOT_CORNERS),--corners $(PLOT_CORNERS)) $(PLOT_NAMES)

# Own check of LU.b and the wide-metal spacing rules on the built GDS
rules: layout
	$(PYTHON) layout/rules.py build/gds/vco_core.gds --cell vco_core

signoff: layout pex
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test model-test rules signoff

# Tables of doc/datasheet.rst from a finished make signoff, which this target reads and never starts
DATASHEET_RUN ?= the CI run
datasheet:
	$(PYTHON) doc/datasheet.py --name "$(DATASHEET_RUN)"

# Crossings of the corners, outside CI, one bench at a time
CROSSING_BENCH ?= startup
CROSSING_CORNER ?= ff_hot_rwcs
crossings: pex
	signoff sim benches/crossings.toml $(CROSSING_BENCH) --corner $(CROSSING_CORNER)

# Each block's shortest bench at every crossing, nominal samples, the first line of each printed
CROSSING_CORNERS := ff_hot_rwcs ff_hot_1v08 ss_cold_rbcs
CROSSING_BENCHES := startup tune clock converter stb replica
CROSSING_JOBS ?= 1
crossings-all: pex
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
		xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 --out build/signoff/crossing_$$0_$$1 > build/signoff/crossing_$$0_$$1.log 2>&1; head -1 build/signoff/crossing_$$0_$$1.log'

# Duty cycle under mismatch at ss_cold and ff_hot, outside CI. The record keeps each run's exit status, and
# the target fails after writing it if either run failed.
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 1
MISMATCH_OUT := build/signoff/duty_mismatch
duty-mismatch: pex
	mkdir -p build/signoff
	rm -f $(MISMATCH_OUT)_ss_cold.status $(MISMATCH_OUT)_ff_hot.status
	( signoff sim benches/mismatch.toml duty_sampled --corner ss_cold --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)_ss_cold > $(MISMATCH_OUT)_ss_cold.log 2>&1; echo $$? > $(MISMATCH_OUT)_ss_cold.status ) & \
	( signoff sim benches/mismatch.toml duty_sampled --corner ff_hot --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)_ff_hot > $(MISMATCH_OUT)_ff_hot.log 2>&1; echo $$? > $(MISMATCH_OUT)_ff_hot.status ) & \
	wait
	$(PYTHON) benches/mismatch.py --samples $(MISMATCH_SAMPLES) \
		"duty bench, $(MISMATCH_SAMPLES) samples a corner, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff || echo ' with local changes')" \
		$(MISMATCH_OUT)_ss_cold/spec/duty_sampled $(MISMATCH_OUT)_ff_hot/spec/duty_sampled > doc/duty_mismatch.txt
	echo "signoff sim exit status: ss_cold $$(cat $(MISMATCH_OUT)_ss_cold.status), ff_hot $$(cat $(MISMATCH_OUT)_ff_hot.status)" >> doc/duty_mismatch.txt
	cat doc/duty_mismatch.txt
	test "$$(cat $(MISMATCH_OUT)_ss_cold.status)" = 0 && test "$$(cat $(MISMATCH_OUT)_ff_hot.status)" = 0

# Start-up after 2 us supply ramps at every corner, outside CI, because one run costs more than ten CPU-minutes.
# The record keeps each run's figures and exit status, and the target fails after writing it if any run failed.
SLOW_RAMP_CORNERS := ss_cold ss_hot tt ff_cold ff_hot
SLOW_RAMP_JOBS ?= 1
SLOW_RAMP_OUT := build/signoff/slow_ramps
slow-ramps: pex
	mkdir -p build/signoff
	echo $(SLOW_RAMP_CORNERS) | tr ' ' '\n' | xargs -P $(SLOW_RAMP_JOBS) -I{} sh -c \
		'signoff sim signoff/vco.toml slow_ramp --corner {} --out $(SLOW_RAMP_OUT)_{} > $(SLOW_RAMP_OUT)_{}.log 2>&1; echo $$? > $(SLOW_RAMP_OUT)_{}.status'
	( echo "slow_ramp bench, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff || echo ' with local changes')"; \
		for corner in $(SLOW_RAMP_CORNERS); do \
			grep "^slow_ramp $$corner:" $(SLOW_RAMP_OUT)_$$corner.log || echo "slow_ramp $$corner: no figures"; \
			echo "signoff sim exit status: $$corner $$(cat $(SLOW_RAMP_OUT)_$$corner.status)"; \
		done ) > doc/slow_ramps.txt
	cat doc/slow_ramps.txt
	for corner in $(SLOW_RAMP_CORNERS); do test "$$(cat $(SLOW_RAMP_OUT)_$$corner.status)" = 0 || exit 1; done

lock:
	signoff lock

clean:
	rm -rf build spec
