CONFIG := signoff/sixport_i.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CORNERS := ss_fastpass_cold,ss_fastpass_hot,ff_lowv_hot,ff_slowpass_cold,ff_slowpass_hot
SPLIT_CORNERS := typ,fast_cold
LOCKED_CORNERS := typ,slow_hot,slow_cold,fast_cold
BANDS := 0.9e9,2.4e9
CORES ?= $(shell nproc)
MODEL_CORES ?= 3
CURVE_CORNERS := typ,slow_hot
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

# a long run's output, with a first line naming the target, the commit, the configuration and the day, kept in runs/
record = { echo "\# written by make $@ at commit $$(git rev-parse --short HEAD) from $(CONFIG) on $$(date -u +%F)"; $(1); } | tee runs/$@.txt

.PHONY: check layout logic model flow plots test signoff pending typical blocks corners crossings mc offset-split baseband phase-codes staircase model-params model-curves bpsk compression-curve trim-settling clean

# the test command: the open items, the unit tests, then the whole sign-off
check: layout pending test signoff

# the drawn core, from the kit's pcells with the netlists' sizes
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuits/core.spice circuits/combiner.spice circuits/detector.spice
	$(PYTHON_EXE) layout/core.py

# the trim register for the d_cosim testbench, which icarus runs inside ngspice
logic: build/logic/trim_register.vvp

build/logic/trim_register.vvp: logic/trim_register.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# the channel model and its top for the model and bpsk testbenches, built once for every run that uses it;
# unoptimised C++ builds in 12 s against 18 s, and the model's runs stay short
model: build/model/model

build/model/model: model/sixport_i.sv model/model_top.sv
	verilator --binary --timing -j 1 -Wno-fatal --Mdir build/model -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
	  --top-module model_top -o model $^

# the trim register through the OpenROAD flow, routed
flow:
	flow/run.sh build/flow

# the datasheet's pictures, from the layout and the records in runs/
plots: layout model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==3.10.9
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON) tools/plots.py

test:
	cd tools && $(PYTHON) -m pytest -q

# every configuration at once, so that the short ones use the cores that the long one leaves idle at its start;
# each prints when all have run, and a failing or missing one fails the target
signoff: logic model
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.status; \
	  { signoff run $$config -j $(CORES) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the channel at the typical corner, both bands
typical:
	signoff sim $(CONFIG) beat supply demod --corner typ

# block benches behind the design-review fixes, at the four corners; core_levels probes schematic device names
blocks:
	$(call record,signoff sim $(CONFIG) balun --corner $(LOCKED_CORNERS) -j $(CORES) && signoff sim $(CONFIG) core_levels --corner $(LOCKED_CORNERS) --at flo=$(BANDS) --schematic -j $(CORES))

# every transistor row at every corner, mismatch left out
corners:
	$(call record,signoff sim $(CONFIG) beat isolation compression phase loop startup --samples 0)

# each block's shortest testbench at the crossings of transistors, passives, supply and temperature
crossings:
	$(call record,signoff sim signoff/crossings.toml loop phase startup --corner $(CROSSING_CORNERS) -j $(CORES); signoff sim signoff/crossings.toml balun beat trim --corner $(CROSSING_CORNERS) --at flo=$(BANDS) --samples 0 -j $(CORES); signoff sim signoff/crossings.toml core_levels --corner $(CROSSING_CORNERS) --at flo=$(BANDS) --schematic -j $(CORES))

# the trim testbench against the same samples read at 200 ns, slow_cold, 0.9 GHz, 20 samples
trim-settling:
	$(call record,signoff sim $(CONFIG) trim --corner slow_cold --at flo=0.9e9 --samples 20 -j $(CORES) --out build/trim-settling/bench > /dev/null && signoff sim $(CONFIG) trim_late --corner slow_cold --at flo=0.9e9 --samples 20 -j $(CORES) --out build/trim-settling/late > /dev/null && $(PYTHON) tools/trim_settling.py build/trim-settling/bench build/trim-settling/late)

# offset trim over 200 mismatch samples at the typical corner
mc:
	$(call record,signoff sim $(CONFIG) trim --corner typ --samples 200)

# LO-on offset split into the parts of each group of blocks, before and after trim; on the schematic, because the
# groups are its subcircuits and the extracted core is one flat cell
offset-split:
	$(call record,signoff sim $(CONFIG) offset_split --corner $(SPLIT_CORNERS) --samples 20 --schematic -j $(CORES))

# the datasheet's curves: the beat at every corner and band, the phase of every PTRIM code and the trim staircase
baseband:
	$(call record,signoff sim $(CONFIG) beat --corner $(LOCKED_CORNERS) --at flo=$(BANDS) -j $(CORES))

phase-codes:
	signoff sim $(CONFIG) phase --corner typ -j 1 --out build/phase-codes
	{ echo "# written by make $@ at commit $$(git rev-parse --short HEAD) from $(CONFIG) on $$(date -u +%F), phase testbench at typ"; \
	  grep -h "^code \|^trim level " build/phase-codes/spec/phase/typ/run.log; } > runs/phase_codes.txt

staircase:
	signoff sim $(CONFIG) trim --corner typ --at flo=2.4e9 --samples 0 -j 1 --out build/staircase
	{ echo "# written by make $@ at commit $$(git rev-parse --short HEAD) from $(CONFIG) on $$(date -u +%F), trim testbench at typ, 2.4 GHz, nominal"; \
	  sed -n '/^sweep, mV at each code/,$$p' build/staircase/spec/trim/typ_flo_2400000000.0/trim.log; } > runs/trim_staircase.txt

# the model's parameter file for testbenches that take no corner, from the model testbench at typ and 2.4 GHz
model-params: model
	rm -rf build/model-params
	signoff sim $(CONFIG) model --corner typ -j 1 --out build/model-params
	test -s build/model-params/spec/model/typ/model.params
	{ echo "# generated by make model-params from tools/model.py, typical corner, 2.4 GHz, core extracted"; \
	  cat build/model-params/spec/model/typ/model.params; } > tests/cases/model_typ_2p4.params

# the model's compression curve and its output over the RF offset, both bands, typ and slow_hot
model-curves: model
	$(call record,signoff sim $(CONFIG) model_curves --corner $(CURVE_CORNERS) --at flo=$(BANDS) -j $(MODEL_CORES) --out build/model-curves && for log in build/model-curves/spec/model_curves/*/command.log; do echo "$$log"; grep " = " $$log; done)

# gain against RF level on the transistors up to its 1 dB compression, both bands, typ and slow_hot
compression-curve:
	$(call record,signoff sim $(CONFIG) compression_curve --corner $(CURVE_CORNERS) --at flo=$(BANDS) -j $(CORES) --out build/compression-curve && for log in build/compression-curve/spec/compression_curve/*/run.log; do echo "$$log"; grep "^level \|^p1db" $$log; done)

# 10,000 bits of BPSK through the model at every corner, with its noise and its trimmed offset
bpsk: model
	$(call record,signoff sim $(CONFIG) bpsk --corner $(LOCKED_CORNERS) -j $(MODEL_CORES))

clean:
	rm -rf build
