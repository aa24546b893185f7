# onetile-cells build

PYTHON ?= python3
CELLS := dac16_unit
CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all install layouts netlists signoff test clean

all: install layouts netlists

install:
	$(PYTHON) -m pip install --quiet -e .

layouts: $(GDS)

build/gds/%.gds: onetile/*.py onetile/*/*.py design/sizes.json
	$(PYTHON) -m onetile.build $* --out build/gds

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	xschem/netlist.sh $* $@

# Sign off each configuration once; a FAIL stops make.
signoff: layouts netlists
	@for config in $(CONFIGS); do \
	  echo "signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || exit 1; \
	done

test:
	$(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
