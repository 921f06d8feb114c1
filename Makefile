# flightcells: every view of every listed cell, then sign-off
VENV = .venv
PYTHON = $(VENV)/bin/python
# the venv's python is a link to the machine's interpreter, so a stamp of our own marks the install
INSTALLED = $(VENV)/installed
SIGNOFF ?= signoff
BUILD = build

.PHONY: all gds lef verilog extract views bands test pytest signoff clean

all: gds lef verilog

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(INSTALLED)

gds: $(INSTALLED)
	$(PYTHON) -m flightcells.gds $(BUILD)/gds

lef: gds
	$(PYTHON) -m flightcells.lef $(BUILD)/lef $(BUILD)/gds cdl

verilog: $(INSTALLED)
	mkdir -p $(BUILD)/verilog
	$(PYTHON) -m flightcells.verilog $(BUILD)/verilog/flightcells.v

extract: gds
	$(SIGNOFF) extract signoff/flightcells.toml

# copy rebuilt views over the committed ones; sign-off compares the two
views: lef verilog
	cp $(BUILD)/lef/flightcells.lef $(BUILD)/lef/fc_site.lef lef/
	cp $(BUILD)/verilog/flightcells.v verilog/

# band table of the drawn template
bands: gds
	$(PYTHON) -m flightcells.bands $(BUILD)/gds

# the ngspice cases simulate the extracted netlists
pytest: extract
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/flightcells.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
