CONFIG := signoff/sixport_i.toml
CORES ?= $(shell nproc)
PYTHON ?= python3

.PHONY: check test signoff pending typical blocks corners mc clean

# the test command: unit tests, then the whole sign-off
check: test signoff pending

test:
	cd tools && $(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG) -j $(CORES)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the channel at the typical corner, both bands
typical:
	signoff sim $(CONFIG) beat supply demod --corner typ

# block benches behind the design-review fixes
blocks:
	signoff sim $(CONFIG) balun core_levels loop phase --corner typ

# every transistor row at every corner, mismatch left out
corners:
	signoff sim $(CONFIG) beat isolation compression phase loop startup --samples 0 | tee runs/corners.txt

# offset trim over 200 mismatch samples at the typical corner
mc:
	signoff sim $(CONFIG) trim --corner typ --samples 200 | tee runs/mc.txt

clean:
	rm -rf build
