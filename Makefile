PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := zinda_ref zinda_input

PACKAGES := build/python-packages.stamp

.PHONY: check test signoff layout drc-magic rules crossings typical model datasheet sizing plots clean

check: test layout drc-magic rules signoff

# The Python packages are installed once for each change of requirements.txt.
$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(PACKAGES)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

layout: $(PACKAGES)
	$(PYTHON) layout/core.py

drc-magic: layout
	$(PYTHON) layout/drc_magic.py --logs build/drc-magic $(DRAWN:%=build/layout/%.gds)

rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/layout/%.gds)

# The crossings of the specification's ranges and the slow supply ramps run outside CI.
CROSSINGS_JOBS ?= 3
crossings: layout
	@for bench in bias level release openloop step cmloop cmstep cmrr; do signoff sim -j $(CROSSINGS_JOBS) crossings/crossings.toml $$bench || exit 1; done
	signoff sim -j $(CROSSINGS_JOBS) crossings/crossings.toml powerup --at tramp=300e-6,1e-3
	signoff sim -j $(CROSSINGS_JOBS) signoff/zinda.toml powerup --at tramp=300e-6,1e-3

# The benches that show the buffer doing its job at tt, without the mismatch rows. Each of their
# rows is met at tt, so the exit status is signoff's own.
# wake is left out while its own row wake_well_forward stays open at tt (signoff/pending).
TYPICAL := inverting openloop noise power pd psrr cmrr cmloop
typical: layout
	signoff sim -j 4 signoff/zinda.toml $(TYPICAL) --corner tt --samples 0

# The datasheet's figures beyond the specification's rows run outside CI (datasheet/results.md).
# A 200 mV step that does not settle ends its run with an error, so each run's status is not kept.
datasheet: layout
	@mkdir -p build/datasheet
	@for corner in tt slow_cold fast_hot; do \
	  for bench in swing input_bias psrr; do \
	    signoff sim -j 2 --out build/datasheet/$${bench}_$${corner} datasheet/datasheet.toml $$bench --corner $$corner | tee build/datasheet/$${bench}_$${corner}.log; \
	  done; \
	  signoff sim -j 2 --out build/datasheet/slew_$${corner} datasheet/datasheet.toml slew --corner $$corner --at step=200m,-200m | tee build/datasheet/slew_$${corner}.log; \
	  signoff sim -j 2 --out build/datasheet/settle_$${corner} datasheet/datasheet.toml settle --corner $$corner --at step=10m,-10m,200m,-200m | tee build/datasheet/settle_$${corner}.log; \
	done
	signoff sim -j 2 --out build/datasheet/cmrange_tt datasheet/datasheet.toml cmrange --corner tt --at vcm=0.05,0.075,0.1,0.125,0.15,0.2,0.3,0.4,0.5,0.55,0.6,0.625,0.65,0.675,0.7,0.725,0.75 | tee build/datasheet/cmrange_tt.log
	signoff sim -j 2 --out build/datasheet/cmrange_slow_cold datasheet/datasheet.toml cmrange --corner slow_cold --at vcm=0.05,0.075,0.1,0.125,0.15,0.2,0.25,0.35,0.45,0.5,0.55,0.575,0.6,0.625,0.65,0.675,0.7 | tee build/datasheet/cmrange_slow_cold.log
	signoff sim -j 2 --out build/datasheet/cmrange_fast_hot datasheet/datasheet.toml cmrange --corner fast_hot --at vcm=0.15,0.2,0.25,0.3,0.35,0.4,0.5,0.6,0.65,0.7,0.75,0.775,0.8,0.825,0.85,0.875,0.9 | tee build/datasheet/cmrange_fast_hot.log

model: layout
	signoff sim signoff/zinda.toml model --corner tt
	$(PYTHON) -m zinda.model_plots --run build/signoff/zinda.sim.model/spec/model/tt --out doc

sizing: $(PACKAGES)
	$(PYTHON) sizing/gmid.py --out build/sizing


clean:
	rm -rf build

plots: $(PACKAGES)
	$(PYTHON) -m zinda.plots --run build/signoff/zinda/spec --out doc
