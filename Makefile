# flightcells: every view of every listed cell, the sampler block, then sign-off
VENV = .venv
PYTHON = $(VENV)/bin/python
# the venv's python is a link to the machine's interpreter, so a stamp of our own marks the install
INSTALLED = $(VENV)/installed
SIGNOFF ?= signoff
BUILD = build
TYPICAL_LIB = lib/flightcells_typ_1p20V_25C.lib
SLOW_LIB = lib/flightcells_slow_1p08V_125C.lib

.PHONY: all gds lef lib kit comparison verilog datasheets block sequences benches guard extract views bands test \
	pytest sidestates signoff signoff-main signoff-sequences signoff-margins clean

all: gds lef lib verilog datasheets block comparison sequences benches

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(INSTALLED)

gds: $(INSTALLED)
	$(PYTHON) -m flightcells.gds $(BUILD)/gds

lef: gds
	$(PYTHON) -m flightcells.lef $(BUILD)/lef $(BUILD)/gds cdl

extract: gds
	$(SIGNOFF) extract signoff/flightcells.toml

# Liberty of every corner, characterised on the extracted netlists
lib: extract lef
	$(PYTHON) -m flightcells.characterise $(BUILD)/characterise
	$(PYTHON) -m flightcells.liberty $(BUILD)/lib $(BUILD)/characterise $(BUILD)/lef/flightcells.lef

KIT_CELLS = sg13g2_inv_1 sg13g2_and2_1 sg13g2_or2_1

# the kit's cells, extracted and characterised as ours are
kit: $(INSTALLED)
	$(SIGNOFF) extract signoff/flightcells.toml $(KIT_CELLS)
	$(PYTHON) -m flightcells.characterise $(BUILD)/characterise $(KIT_CELLS)

# our cells beside the kit's, from the same characterisation run
comparison: lib kit
	$(PYTHON) -m flightcells.comparison $(BUILD)/comparison.rst $(BUILD)/characterise

# specify delays from the committed typical Liberty
verilog: $(INSTALLED) $(TYPICAL_LIB)
	mkdir -p $(BUILD)/verilog
	$(PYTHON) -m flightcells.verilog $(BUILD)/verilog/flightcells.v

# one page per cell, from the committed Liberty of both corners
datasheets: $(INSTALLED) $(TYPICAL_LIB) $(SLOW_LIB)
	rm -rf $(BUILD)/datasheets
	$(PYTHON) -m flightcells.datasheet $(BUILD)/datasheets

# hardening rules on every cell, every abutted pair and flip, the gate rows and the routed sampler
guard: block
	$(PYTHON) -m flightcells.guard --cells $(BUILD)/gds --block $(BUILD)/block/sampler.gds

# logic-check vectors of every DATA/NULL sequence of each threshold gate
sequences: $(INSTALLED)
	$(PYTHON) -m flightcells.sequences $(BUILD)/sequences.vectors.toml

# spec bench entries of each threshold gate, for the main and the margins configurations
benches: $(INSTALLED)
	$(PYTHON) -m flightcells.benches $(BUILD)/benches.toml $(BUILD)/margins.benches.toml

# the sampler, placed and routed with every row cell; OpenROAD's log is build/block/pnr.log
block: gds
	mkdir -p $(BUILD)/block
	$(PYTHON) block/sampler.py signoff/flightcells.toml $(BUILD)/block/sampler.v
	BLOCK_OUT=$(BUILD)/block BLOCK_NETLIST=$(BUILD)/block/sampler.v openroad -exit -no_init block/pnr.tcl \
		> $(BUILD)/block/pnr.log || { tail -20 $(BUILD)/block/pnr.log; exit 1; }
	$(PYTHON) block/gds.py $(BUILD)/block/sampler.def $(BUILD)/gds $(BUILD)/block/sampler.gds sampler

# copy rebuilt views over the committed ones; sign-off compares the two.
# Each step reads the views copied before it (the sampler the LEF, the
# Verilog and the datasheets the Liberty), so a new cell lands in one pass.
views: $(INSTALLED)
	$(MAKE) lef
	cp $(BUILD)/lef/flightcells.lef $(BUILD)/lef/fc_site.lef lef/
	$(MAKE) lib
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	$(MAKE) kit block sequences benches verilog datasheets
	$(PYTHON) -m flightcells.comparison $(BUILD)/comparison.rst $(BUILD)/characterise
	cp $(BUILD)/block/sampler.v block/
	cp $(BUILD)/comparison.rst doc/
	cp $(BUILD)/sequences.vectors.toml $(BUILD)/benches.toml $(BUILD)/margins.benches.toml signoff/
	cp $(BUILD)/verilog/flightcells.v verilog/
	rm -rf doc/datasheets
	mkdir -p doc/datasheets
	cp $(BUILD)/datasheets/*.rst doc/datasheets/

# band table of the drawn template
bands: gds
	$(PYTHON) -m flightcells.bands $(BUILD)/gds

# the ngspice cases simulate the extracted netlists, and the cross-checks
# read the characterisation of our cells and the kit's
pytest: lib kit
	$(PYTHON) -m pytest -q

# the committed Liberty against every side state of every arc
sidestates: lib
	$(PYTHON) -m flightcells.sidestates $(BUILD)/sidestates

# the whole library, the logic check on every DATA/NULL sequence, and the
# spec benches at the skewed corners
signoff: signoff-main signoff-sequences signoff-margins

signoff-main: all
	$(SIGNOFF) run signoff/flightcells.toml

signoff-sequences: all
	$(SIGNOFF) run signoff/sequences.toml --only logic

signoff-margins: all
	$(SIGNOFF) run signoff/margins.toml --only spec

test: pytest sidestates signoff

clean:
	rm -rf $(BUILD)
