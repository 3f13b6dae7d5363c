CONFIG := signoff/cosmatch.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIM     = signoff sim $(CONFIG)
RUNS   := build/signoff

.PHONY: all rtl packages test check typical faults mc layout crossings clean

all: rtl

rtl:
	$(MAKE) -C rtl

# the Python packages that the scripts import, at the versions in requirements.txt
packages:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

test: packages rtl
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it: every configuration in signoff/, each run even when one before it fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the main job at typical: the code staircase, full-scale step and a self-test, with plots
typical: packages rtl layout
	rm -f build/typical/*.log
	scripts/sim_bench.sh build/typical/linearity.log linearity --corner tt --samples 0
	scripts/sim_bench.sh build/typical/step.log step --corner tt
	scripts/sim_bench.sh build/typical/bist.log bist --corner tt --samples 0
	$(PYTHON) scripts/plots.py $(RUNS) doc/plots
	@echo "rows missed at tt:"; grep -h "^row .*, missed" build/typical/*.log || echo "none"

# every ladder unit, fault kind and corner, outside CI
faults: rtl layout
	for corner in tt ss_cold ff_hot; do \
	  FAULT_SET=all scripts/sim_bench.sh build/faults/$$corner.log bist_faults --corner $$corner \
	    --out build/faults/$$corner || exit 1; \
	done
	grep -h "flagged\|^row" build/faults/*.log

# the code staircase over 100 mismatch samples at tt and at the worst corner, outside CI
MC_CORNER ?= ff_hot
mc: packages rtl layout
	for corner in tt $(MC_CORNER); do \
	  scripts/sim_bench.sh build/mc/$$corner.log linearity --corner $$corner --samples 100 --out build/mc/$$corner || exit 1; \
	done
	cat build/mc/tt/spec/values.csv build/mc/$(MC_CORNER)/spec/values.csv | grep -v "^row," | \
	  sed '1i row,where,value,unit,netlist' > build/mc/values.csv
	$(PYTHON) scripts/mc_summary.py build/mc/values.csv dnl inl | tee build/mc/summary.md

# the drawn ladder, read by signoff run signoff/r2r_ladder.toml
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=build/layout/r2r_ladder.gds -r layout/r2r_ladder.py

# each block's shortest bench at the crossings of the ranges, outside CI
# signoff sim, because a configuration without the locked limits fails signoff run's lock check
crossings:
	mkdir -p build/crossings
	status=0; \
	for corner in ff_low ss_high ss_bcs ff_wcs; do \
	  for bench in opamp_block test_mirror_block window_comp_block booster comparator ladder; do \
	    signoff sim crossings/cosmatch_crossings.toml $$bench --corner $$corner -j 2 \
	      --out build/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.log 2>&1 || status=1; \
	    cat build/crossings/$${bench}_$$corner.log; \
	  done; \
	done; \
	exit $$status

clean:
	$(MAKE) -C rtl clean
	rm -rf build
