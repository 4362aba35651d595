CONFIG := signoff/sixport_i.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CORNERS := ss_fastpass_cold,ss_fastpass_hot,ff_slowpass_cold,ff_slowpass_hot
CORES ?= $(shell nproc)
PYTHON ?= python3

# a long run's output, with a first line naming the target and the day, kept in runs/
record = { echo "\# written by make $@ on $$(date -u +%F)"; $(1); } | tee runs/$@.txt

.PHONY: check test signoff pending typical blocks corners crossings mc clean

# the test command: the open items, the unit tests, then the whole sign-off
check: pending test signoff

test:
	cd tools && $(PYTHON) -m pytest -q

# every configuration; a failing one fails the target after all have run
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(CORES) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the channel at the typical corner, both bands
typical:
	signoff sim $(CONFIG) beat supply demod --corner typ

# block benches behind the design-review fixes
blocks:
	$(call record,signoff sim $(CONFIG) balun core_levels loop phase --corner typ)

# every transistor row at every corner, mismatch left out
corners:
	$(call record,signoff sim $(CONFIG) beat isolation compression phase loop startup --samples 0)

# block benches at slow transistors with fast passives and the reverse, 1.08 V, both temperature ends
crossings:
	$(call record,signoff sim signoff/crossings.toml core_levels balun loop beat --corner $(CROSSING_CORNERS))

# offset trim over 200 mismatch samples at the typical corner
mc:
	$(call record,signoff sim $(CONFIG) trim --corner typ --samples 200)

clean:
	rm -rf build
