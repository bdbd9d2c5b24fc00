PYTHON := .venv/bin/python
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
CONFIG := signoff/ducat.toml
CELLS := ducat_clkbuf_4 ducat_coldrv_4 ducat_det2r_1 ducat_dettog_1
CORNERS := typ_1p20V_27C slow_1p08V_125C fast_1p32V_m40C slow_1p08V_150C
TYPICAL := typ_1p20V_27C
# the corners at which the kit counterparts are characterised for the datasheets
KIT_CORNERS := $(TYPICAL) slow_1p08V_125C
JOBS ?= $(shell nproc)
# each test module in a process of its own, as many at once as make has jobs, the longest first
SLOW_UNITS := test_operating_point_start test_constraint_deck test_char test_datasheet test_block test_verilog
UNITS := $(SLOW_UNITS) $(filter-out $(SLOW_UNITS),$(basename $(notdir $(wildcard tests/test_*.py))))

NETLISTS := $(CELLS:%=build/netlists/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/ducat_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)
KIT_LIBS := $(KIT_CORNERS:%=build/kit/kit_%.lib)
SOURCES := $(shell find ducat -name '*.py')

.PHONY: all hot schematics views install kit datasheets sheets setup test layouts access extraction characterisation models testbench rowcheck unit $(UNITS:%=unit/%) crosscheck block signoff clean
.DELETE_ON_ERROR:

# the main job: every view of every cell, copied to the committed folders
all:
	$(MAKE) schematics
	$(MAKE) install datasheets

# the stated point beyond 125 C alone
hot: build/lib/ducat_slow_1p08V_150C.lib
	mkdir -p lib
	cp $< lib/

# extraction checks each layout against the committed schematic
schematics: $(NETLISTS)
	mkdir -p netlists
	cp -p $(NETLISTS) netlists/

install: views
	mkdir -p netlists lef lib verilog reports
	cp -p $(NETLISTS) netlists/
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	cp build/reports/constraints_$(TYPICAL).csv reports/

views: $(NETLISTS) $(GDS) $(LEFS) $(LIBS) $(MODELS)

setup: .venv/done

.venv/done: pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

build/netlists/%.spice: .venv/done $(SOURCES)
	$(PYTHON) -m ducat.build netlist --out build/netlists $*

build/gds/%.gds: .venv/done $(SOURCES)
	$(PYTHON) -m ducat.build gds --out build/gds $*

build/lef/%.lef: build/gds/%.gds
	$(PYTHON) -m ducat.lef --gds $< --out $@

build/extracted/%.spice: build/gds/%.gds netlists/%.spice
	signoff extract $(CONFIG) $*

# the typical corner also writes the capture-only setup and hold of the Philips study
build/lib/ducat_%.lib: $(EXTRACTED) $(wildcard ducat/char/*.py ducat/cells/*.py)
	$(PYTHON) -m ducat.char --corner $* --jobs $(JOBS) --out $@ \
		$(if $(filter $(TYPICAL),$*),--capture-report build/reports/constraints_$*.csv) $(CELLS)

build/verilog/%.v: build/lib/ducat_$(TYPICAL).lib
	$(PYTHON) -m ducat.verilog --lib $< --out $@ $*

# kit counterparts, extracted and characterised as the cells are, for the datasheets alone
kit: $(KIT_LIBS)

build/kit/extracted.done: .venv/done ducat/kit.py $(wildcard ducat/cells/*.py)
	mkdir -p build/kit
	$(PYTHON) -m ducat.kit extract
	touch $@

build/kit/kit_%.lib: build/kit/extracted.done $(wildcard ducat/char/*.py ducat/cells/*.py)
	$(PYTHON) -m ducat.kit characterise --corner $* --jobs $(JOBS) --out $@

datasheets: install $(KIT_LIBS)
	$(PYTHON) -m ducat.datasheet --out doc/cells $(CELLS)

# the datasheets from the committed views and this run's counterparts, for the rebuilt check
sheets: .venv/done $(KIT_LIBS)
	$(PYTHON) -m ducat.datasheet --out build/doc/cells $(CELLS)

# the tests: every view rebuilt, unit tests, then one whole sign-off run
define timed
	@start=$$(date +%s) && $(MAKE) --no-print-directory $(1) && \
	echo "== $(1) took $$(($$(date +%s) - start)) s on $$(nproc) cores"
endef

test:
	$(call timed,layouts)
	$(call timed,access)
	$(call timed,extraction)
	$(call timed,characterisation)
	$(call timed,kit)
	$(call timed,models)
	$(call timed,testbench)
	$(call timed,sheets)
	$(call timed,unit)
	$(call timed,crosscheck)
	$(call timed,block)
	$(call timed,signoff)

layouts: $(NETLISTS) $(GDS) $(LEFS) rowcheck
extraction: $(EXTRACTED)
characterisation: $(LIBS)
models: $(MODELS)

# every signal pin of every cell routed by OpenROAD at each offset of the Metal2 grid, in both row orientations; each
# cell has a design of its own, since the four cells' pins in one design left the global router congested
access: $(CELLS:%=build/access/%.done)

build/access/%.done: .venv/done build/lef/%.lef
	$(PYTHON) -m ducat.access --out build/access/$* --lef build/lef/$*.lef $*
	touch $@

# the hit counter's testbench on the cells' Verilog models with their specify delays
testbench: .venv/done $(MODELS)
	$(PYTHON) -m ducat.blocksim --models build/verilog --out build/blocksim

rowcheck: .venv/done $(GDS)
	$(PYTHON) -m ducat.rowcheck --reports build/rowcheck $(GDS)

unit: .venv/done $(GDS)
	$(MAKE) --no-print-directory -k -j $(JOBS) --output-sync=target $(UNITS:%=unit/%)

$(UNITS:%=unit/%): unit/%:
	$(PYTHON) -m unittest -v tests.$*

# Liberty figures that signoff run does not simulate, against benches and a hand calculation
crosscheck: .venv/done build/lib/ducat_$(TYPICAL).lib $(EXTRACTED) build/kit/kit_$(TYPICAL).lib
	$(PYTHON) -m ducat.crosscheck --corner $(TYPICAL) --lib build/lib/ducat_$(TYPICAL).lib
	$(PYTHON) -m ducat.energy --lib build/lib/ducat_$(TYPICAL).lib --netlist build/extracted/ducat_clkbuf_4.spice \
		--cell ducat_clkbuf_4 --chain A,n1,X --corner $(TYPICAL)

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# the hit counter placed and routed by OpenROAD-flow-scripts from its structural netlist, then checked for every
# instance of the netlist and for negative slack at slow 1.08 V 125 C
FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
FLOW_CORES ?= $(JOBS)
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/ducat_hitcounter/base
SLOW_LIBS := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib build/lib/ducat_slow_1p08V_125C.lib

block: .venv/done $(GDS) $(LEFS) $(LIBS)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) \
		NUM_CORES=$(FLOW_CORES) finish
	$(PYTHON) -m ducat.blockcheck --netlist block/ducat_hitcounter.v --routed $(BLOCK_RESULTS)/6_final.v
	RESULTS=$(BLOCK_RESULTS) LIBS="$(SLOW_LIBS)" $(OPENROAD) -no_init -no_splash -threads $(FLOW_CORES) \
		-log $(BLOCK)/slack.log -exit block/slack.tcl

clean:
	rm -rf build
