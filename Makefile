# flightcells: every view of every listed cell, then sign-off
VENV = .venv
PYTHON = $(VENV)/bin/python
SIGNOFF ?= signoff
BUILD = build

.PHONY: all gds lef verilog extract views test pytest signoff clean

all: gds lef verilog

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(PYTHON)

gds: $(PYTHON)
	$(PYTHON) -m flightcells.gds $(BUILD)/gds

lef: gds
	$(PYTHON) -m flightcells.lef $(BUILD)/lef $(BUILD)/gds cdl

verilog: $(PYTHON)
	mkdir -p $(BUILD)/verilog
	$(PYTHON) -m flightcells.verilog $(BUILD)/verilog/flightcells.v

extract: gds
	$(SIGNOFF) extract signoff/flightcells.toml

# copy rebuilt views over the committed ones; sign-off compares the two
views: lef verilog
	cp $(BUILD)/lef/flightcells.lef $(BUILD)/lef/fc_site.lef lef/
	cp $(BUILD)/verilog/flightcells.v verilog/

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/flightcells.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
