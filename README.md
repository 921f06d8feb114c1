# flightcells

flightcells is a radiation-hardened NULL Convention Logic (NCL) cell library for IHP SG13G2. Payload teams build clockless, delay-insensitive datapaths from its threshold gates with OpenROAD. Every threshold gate comes in two topologies on the same template: the proposed gate of the source paper on low-power, high-speed NCL gates (cells `fc_GATE_DRIVE`) and the static gate (cells `fcs_GATE_DRIVE`).

Cells sit on our own site, `fc_site`, 0.48 um wide and 14 Metal1 tracks (5.88 um) high, with Metal1 rails shared by abutting rows. Each cell carries its own ptap ring round the NMOS band and ntap ring round the PMOS band, whose outer and side segments are centred on the cell edges, so abutted cells draw one shared ring segment.

## Setting up

On a fresh machine, from the top of the repository:

    make
    make test

`make` draws every listed cell from the rule table, extracts it with `signoff extract`, characterises it at tt and ss, and writes its views (GDS, LEF, Liberty, Verilog, datasheets) and the routed sampler block under `build/`. `make test` runs pytest on the product code and the ngspice cases, the side-state check of the committed Liberty, and then the sign-off in three configurations. `signoff/flightcells.toml` judges the whole library at tt and ss, with its spec benches and planted faults. `signoff/sequences.toml` runs the logic check on every DATA/NULL sequence of each threshold gate, and `signoff/margins.toml` runs the spec benches at sf (-40 C and 125 C) and fs.

## Working on the cells

The schematics in `cdl/` hold every device size and pin direction, and the layout scripts, the LEF writer and the sizing sweeps read them. After a change to a cell, `make views` copies the rebuilt LEF, Liberty, Verilog, datasheets, sampler netlist and generated sign-off entries over the committed ones, which the sign-off compares with fresh builds. A new cell lands in one pass, once it is in `flightcells/library.py` and the `[library]` list of `signoff/flightcells.toml`. `make lib` characterises the cells alone, and `make block` places and routes the sampler. `.venv/bin/python sizing/th22.py` (and `th23.py`, `th34w2.py`) reruns the sizing sweeps, and `make bands` prints the band table of the drawn template.

The Liberty has one timing arc for each side state in which an input switches the output, and the arc's `when` names that state. STA takes the greatest of an input's arcs for each output edge. `make sidestates` checks that greatest value against every side state, run on the extracted netlist from its settled held state at every grid point at tt and ss. The slowest delay and the slowest transition must lie within 5% or 2 ps of it, and the failures and a count go to `build/sidestates/report.txt`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs and the routed block |
| Python 3.11 with klayout (pip) | layout scripts, view writers and tests; `make` sets up `.venv` |
| KLayout, Magic, Netgen | run by `signoff` |
| ngspice 45 | sizing sweeps, characterisation, the benches and the ngspice cases |
| OpenROAD | places and routes the sampler block |
| Icarus Verilog | the Verilog model tests |
| GNU patch | applies the keeper cuts of the drift measurement to copies of the schematics |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, each of them listed in `signoff/pending` with its reason, and that file also lists every part of the specification that is not built yet.

## Layout of the repository

| Path | Holds |
|---|---|
| `rules/sg13g2.toml` | the rule table: layers, kit rules, hardening rules and the template |
| `flightcells/` | drawing primitives, the row template, view writers |
| `flightcells/cells/` | one layout script per cell family |
| `cdl/` | schematics, written apart from the layouts |
| `lef/`, `lib/`, `verilog/`, `doc/datasheets/` | generated views, committed |
| `block/` | the sampler block: netlist generator, OpenROAD script, GDS writer |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | template, circuits, blocks, design review and runtime notes |
| `sizing/` | ngspice sizing sweeps on the schematics |
