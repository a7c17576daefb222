# Frill: cells, views and sign-off. `make` builds, `make test` builds, tests and signs off.

PYTHON ?= python3
CELLS := frill_inv_1 frill_tap_1 frill_fill_1 frill_fill_2 frill_fill_4 frill_xor3_dcvspgb_1
SOURCES := $(wildcard frill/*.py frill/*/*.py) rules/template.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := build/lef/frill_site.lef $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all layout extract views update test pytest signoff sizing clean
.DELETE_ON_ERROR:

all: layout extract views

layout: $(GDS)

# Magic through signoff: the netlists that characterisation will simulate
extract: build/extracted/stamp

build/extracted/stamp: $(GDS) $(LEF) $(CELLS:%=cells/%.cdl) signoff/frill.toml
	signoff extract signoff/frill.toml $(CELLS)
	touch $@

views: $(LEF) $(VERILOG)

build/gds/%.gds: cells/%.py cells/%.cdl $(SOURCES)
	$(PYTHON) -m frill.layout build/gds $*

build/lef/frill_site.lef $(CELLS:%=build/lef/%.lef) &: $(GDS) $(CELLS:%=cells/%.cdl)
	$(PYTHON) -m frill.views.lef build/lef $(GDS)

build/verilog/%.v: cells/%.py cells/%.cdl $(SOURCES)
	$(PYTHON) -m frill.views.verilog build/verilog $*

# copy the rebuilt views over the committed ones
update: views
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

# the sizing sweep of frill_xor3_dcvspgb_1 (not run by CI; doc/sizing.md is its committed result)
sizing:
	$(PYTHON) -m sizing --jobs $$(nproc)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/frill.toml

test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	start=$$(date +%s); signoff run signoff/frill.toml; signed=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	echo "--- signoff/pending"; cat signoff/pending; \
	test $$status -eq 0 && test $$signed -eq 0

clean:
	rm -rf build
