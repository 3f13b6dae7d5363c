CONFIG := signoff/cosmatch.toml
PYTHON ?= python3
SIM     = signoff sim $(CONFIG)
RUNS   := build/signoff

.PHONY: all rtl test check typical faults mc clean

all: rtl

rtl:
	$(MAKE) -C rtl

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it
check: test
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the main job at typical: DC sweep, full-scale step and a self-test, with plots
typical: rtl
	$(SIM) linearity --corner tt --samples 0
	$(SIM) step --corner tt
	$(SIM) bist --corner tt --samples 0
	$(PYTHON) scripts/plots.py $(RUNS) doc/plots

# every ladder unit, fault kind and corner, outside CI
faults: rtl
	for corner in tt ss_cold ff_hot; do \
	  FAULT_SET=all $(SIM) bist_faults --corner $$corner | tee build/faults_$$corner.log || exit 1; \
	done

clean:
	$(MAKE) -C rtl clean
	rm -rf build
