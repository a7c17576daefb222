# Frill: cells, views and sign-off. `make` builds, `make test` builds, tests and signs off.

# the venv that .ci/run makes, where it exists
PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
JOBS ?= $(shell nproc)
CELLS := frill_inv_1 frill_buf_1 frill_tap_1 frill_fill_1 frill_fill_2 frill_fill_4 frill_xor3_dcvspgb_1 frill_xor3_cpl_1
SOURCES := $(wildcard frill/*.py frill/*/*.py) rules/template.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := build/lef/frill.lef
FLOW := build/flow/make_tracks.tcl build/flow/check_outer_via1.tcl build/flow/tracks.info
VERILOG := $(CELLS:%=build/verilog/%.v)
# the Verilog and the datasheet read the committed Liberty, which signoff holds to the rebuilt one
TYPICAL := lib/frill_tt_1p20V_25C.lib

.PHONY: all layout extract char views doc rc block qa qa-frill qa-kit qa-bench update test pytest signoff sizing clean
.DELETE_ON_ERROR:

all: layout extract char views doc rc block qa

layout: $(GDS)

build/gds/%.gds: cells/%.py cells/%.cdl $(SOURCES)
	$(PYTHON) -m frill.layout build/gds $*

$(LEF) &: $(GDS) $(CELLS:%=cells/%.cdl) $(CELLS:%=cells/%.py) $(SOURCES)
	$(PYTHON) -m frill.views.lef build/lef $(GDS)

# routing tracks and the outer-track Via1 check, for any OpenROAD flow
$(FLOW) &: $(SOURCES)
	$(PYTHON) -m frill.views.flow build/flow

# Magic through signoff: the netlists that characterisation simulates
extract: build/extracted/stamp

build/extracted/stamp: $(GDS) $(LEF) $(CELLS:%=cells/%.cdl) signoff/frill.toml
	signoff extract signoff/frill.toml $(CELLS)
	touch $@

char: build/lib/stamp

build/lib/stamp: build/extracted/stamp $(LEF) $(SOURCES) signoff/frill.limits.toml
	$(PYTHON) -m frill.char build/lib $(CELLS) --jobs $(JOBS)
	touch $@

views: $(LEF) $(VERILOG) $(FLOW)

build/verilog/%.v: cells/%.py cells/%.cdl $(SOURCES) $(TYPICAL)
	$(PYTHON) -m frill.views.verilog build/verilog $* --liberty $(TYPICAL)

doc: build/doc/datasheet.md

# the pass-input bench through signoff, for the datasheet; a missed row exits 1 too, so every figure is checked
# when the bench writes its result
BENCH_RESULT := build/bench/pass_inputs.json

$(BENCH_RESULT): benches/pass_inputs.sp benches/pass_inputs.py build/extracted/stamp signoff/frill.toml
	mkdir -p build/bench
	signoff sim signoff/frill.toml pass_inputs -j $(JOBS) --out build/bench/sim > build/bench/sim.log 2>&1 || test $$? -eq 1 || { tail -20 build/bench/sim.log; exit 1; }
	$(PYTHON) -m benches.pass_inputs --result build/bench/sim/spec/values.csv $@ || { tail -20 build/bench/sim.log; exit 1; }

# the restoration deck's ngspice check of make qa-frill, whose static currents the datasheet gives too
RESTORATION := build/qa/frill/restoration_spice.json

build/doc/datasheet.md: $(wildcard lib/*.lib) $(LEF) $(GDS) $(SOURCES) $(BENCH_RESULT) $(RESTORATION)
	$(PYTHON) -m frill.views.datasheet build/doc $(CELLS)

# wiring resistance from the layout, with the worst net simulated; stands in for rc:extraction of signoff/pending
rc: build/doc/rc.md

build/doc/rc.md: build/extracted/stamp $(GDS) $(LEF) $(SOURCES) signoff/pending
	$(PYTHON) -m frill.rc build/doc $(CELLS) --jobs $(JOBS)

# parity9, placed and routed in OpenROAD and streamed by KLayout, each in a run folder of its own
BLOCK_FLOW := $(wildcard block/parity9/*.tcl) flow/make_tracks.tcl flow/check_outer_via1.tcl
LIBRARY_LEF := lef/frill.lef

block: build/block/parity9.gds

build/block/template.tcl: block/parity9/template.py rules/template.toml frill/rules.py
	$(PYTHON) block/parity9/template.py $@

build/block/parity9.odb build/block/parity9.def &: build/block/template.tcl $(BLOCK_FLOW) block/parity9/parity9.v $(LIBRARY_LEF) $(TYPICAL)
	rm -rf build/block/flow && mkdir -p build/block/flow
	cd build/block/flow && openroad -no_init -no_splash -exit -log openroad.log $(CURDIR)/block/parity9/flow.tcl > /dev/null || { tail -20 openroad.log; exit 1; }
	grep -E '^(stage |outer Via1:|antenna:)' build/block/flow/openroad.log

build/block/parity9.gds: build/block/parity9.def block/parity9/stream.py $(GDS) $(LIBRARY_LEF)
	rm -rf build/block/stream && mkdir -p build/block/stream
	$(PYTHON) block/parity9/stream.py $< $@ --gds $(GDS) --lef $(LIBRARY_LEF) > build/block/stream/stream.log 2>&1 || { cat build/block/stream/stream.log; exit 1; }
	cat build/block/stream/stream.log

# QA decks on our cells and the routed block, where a finding fails the target (the planted faults rely
# on it), and on the kit's library, whose findings are reported
KIT_LIBRARY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
QA_PAGES := build/doc/qa/frill.md build/doc/qa/sg13g2_stdcell.md

qa: qa-frill qa-kit
	$(PYTHON) -m frill.qa.doc build/doc/qa/frill.md "the Frill library" build/qa/frill
	$(PYTHON) -m frill.qa.doc build/doc/qa/sg13g2_stdcell.md sg13g2_stdcell build/qa/sg13g2_stdcell

EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# the extracted netlists with the *.PININFO line of their schematic, which gives the restoration deck its
# pin directions
LVS_NETLISTS := $(CELLS:%=build/qa/netlists/%.spice)

$(RESTORATION): $(LVS_NETLISTS) build/extracted/stamp $(SOURCES)
	mkdir -p $(@D)
	rm -f $(@D)/restoration.json $(@D)/restoration.md
	$(PYTHON) -m frill.qa restoration --profile frill --netlist $(LVS_NETLISTS) --report $(@D) || test $$? -eq 1
	$(PYTHON) -m frill.qa.restoration_spice --profile frill --netlist $(LVS_NETLISTS) --deck $(@D)/restoration.json \
	  --out $@ --jobs $(JOBS) || test $$? -eq 1

# a finding passes only as an expected finding of the profile, confirmed by ngspice, or as a listed miss of
# signoff/pending (qa:DECK:CELL:RULE[:PIN]), checked by frill.qa.listed
QA_REPORTS := $(foreach deck,template pairing,$(addprefix build/qa/frill/$(deck),.json .md .lyrdb)) build/qa/frill/pin_load.json

qa-frill: $(GDS) $(LEF) build/block/parity9.gds build/extracted/stamp $(RESTORATION)
	rm -f $(QA_REPORTS)
	$(PYTHON) -m frill.qa template --profile frill --gds $(GDS) build/block/parity9.gds --lef $(LEF) \
	  --report build/qa/frill || test $$? -eq 1
	$(PYTHON) -m frill.qa.pin_load --profile frill --netlists build/extracted --cells $(CELLS) \
	  --out build/qa/frill/pin_load.json --jobs $(JOBS)
	$(PYTHON) -m frill.qa pairing --profile frill --lef $(LEF) --netlist $(EXTRACTED) --gds $(GDS) \
	  --measured build/qa/frill/pin_load.json --report build/qa/frill || test $$? -eq 1
	$(PYTHON) -m frill.qa.listed build/qa/frill signoff/pending --profile frill

build/qa/netlists/%.spice: build/extracted/stamp cells/%.cdl
	mkdir -p $(@D)
	awk -v info="$$(grep -i '^\*\.PININFO' cells/$*.cdl)" '{ print } tolower($$1) == ".subckt" { print info }' \
	  build/extracted/$*.spice > $@

qa-kit:
	$(PYTHON) -m frill.qa template --profile sg13g2_stdcell --gds $(KIT_LIBRARY)/gds/sg13g2_stdcell.gds \
	  --lef $(KIT_LIBRARY)/lef/sg13g2_stdcell.lef --report build/qa/sg13g2_stdcell || test $$? -eq 1
	$(PYTHON) -m frill.qa pairing --profile sg13g2_stdcell --lef $(KIT_LIBRARY)/lef/sg13g2_stdcell.lef \
	  --netlist $(KIT_LIBRARY)/cdl/sg13g2_stdcell.cdl --report build/qa/sg13g2_stdcell || test $$? -eq 1
	$(PYTHON) -m frill.qa restoration --profile sg13g2_stdcell --netlist $(KIT_LIBRARY)/cdl/sg13g2_stdcell.cdl \
	  --report build/qa/sg13g2_stdcell || test $$? -eq 1

# time of the decks on one core (a benchmark, not a test)
qa-bench: $(GDS) $(LEF) $(LVS_NETLISTS)
	taskset -c 0 $(PYTHON) -m frill.qa.bench

# copy the rebuilt views over the committed ones
update: layout char $(FLOW)
	cp $(LEF) lef/
	mkdir -p flow
	cp $(FLOW) flow/
	cp build/lib/frill_*.lib lib/
	$(MAKE) --no-print-directory views doc rc
	cp $(VERILOG) verilog/
	mkdir -p doc/img
	cp build/doc/datasheet.md build/doc/rc.md doc/
	$(MAKE) --no-print-directory qa
	mkdir -p doc/qa
	cp $(QA_PAGES) doc/qa/
	cp build/doc/img/*.png doc/img/

# the sizing sweeps of both XOR3 families (not run by CI; doc/sizing.md is their committed result)
sizing:
	$(PYTHON) -m sizing --family dcvspgb --jobs $(JOBS)
	$(PYTHON) -m sizing --family cpl --jobs $(JOBS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/frill.toml

test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	start=$$(date +%s); signoff run signoff/frill.toml; signed=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	test $$status -eq 0 && test $$signed -eq 0

clean:
	rm -rf build
