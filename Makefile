PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := inverting openloop noise offset wake powerup pd power psrr bias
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
crossings: layout
	@for bench in bias openloop step; do signoff sim crossings/crossings.toml $$bench || exit 1; done
	signoff sim signoff/zinda.toml powerup --at tramp=300e-6,1e-3

typical: layout
	@for bench in $(BENCHES); do signoff sim signoff/zinda.toml $$bench --corner tt || exit 1; done

model: layout
	signoff sim signoff/zinda.toml model --corner tt
	$(PYTHON) -m zinda.model_plots --run build/signoff/zinda.sim.model/spec/model/tt --out doc

sizing: $(PACKAGES)
	$(PYTHON) sizing/gmid.py --out build/sizing


clean:
	rm -rf build

plots: $(PACKAGES)
	$(PYTHON) -m zinda.plots --run build/signoff/zinda/spec --out doc
