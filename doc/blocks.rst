Blocks
======

The sampler is a short NCL pipeline that holds every row cell of the library.
It is the block that the routed check of sign-off reads, so it grows with the
library and stays the routed block for good. Its netlist is written by
``block/sampler.py`` from the ``[library]`` list of ``signoff/flightcells.toml``,
placed and routed by OpenROAD with ``block/pnr.tcl`` and streamed to GDS by
``block/gds.py``. No synthesis, buffering or resizing touches the netlist,
because a changed cell would no longer be the cell that we sign off.

The pipeline
------------

Each TH22 cell of the library forms one register stage, in library order, so
the first stage is built of ``fc_th22_1`` (proposed) and the second of
``fcs_th22_1`` (static). A stage holds one TH22 gate per rail. Input A takes
the rail from the stage before, input B takes the request from the stage
after, and an ``fc_inv_1`` on the gate's output gives the acknowledge that the
stage before reads as its request. Every rail is thus a one-rail channel with
its own handshake, so a bit is complete without an OR gate across its two
rails. The sampler carries four dual-rail bits (sixteen TH22 gates and
sixteen inverters in this release).

A DATA wave on ``in0_t`` runs as follows. The first register sets as soon as
the second stage requests DATA (its acknowledge is high while ``out0_t`` is
low), and ``ko0_t`` falls. The second register sets when the receiver raises
``ki0_t``, and its acknowledge then asks the first register for NULL. When
``in0_t`` returns low, the first register clears and ``ko0_t`` rises, and the
second one clears once the receiver lowers ``ki0_t``.

======================  =========  ==================================================
Port                    Direction  Meaning
======================  =========  ==================================================
``inB_t``, ``inB_f``    input      rails of data bit B from the sender
``koB_t``, ``koB_f``    output     acknowledge of each input rail, high for DATA
``outB_t``, ``outB_f``  output     rails of data bit B to the receiver
``kiB_t``, ``kiB_f``    input      the receiver's request on each output rail, high
                                   for DATA
``CELL_z``              output     output of a sampled gate (``fc_th23_1_z`` and so on)
``VDD``, ``VSS``        supply     Metal4 straps
======================  =========  ==================================================

The sampler has no reset. The simulator starts every gate unknown, so the
pytest bench holds NULL at the inputs and forces every request low once, which
clears every register, before it sends one DATA and one NULL wave down each
rail in turn.

A new cell finds its place by its kind. Every other TH22 cell adds a register
stage. Every other inverter takes the next acknowledge, and the generator
stops if there are more inverter cells than acknowledges. Any other threshold
gate (TH23, TH34w2 and the rest) is a sampled gate. Its input k reads bit k of
the first register, on the true rail for a proposed gate and on the false rail
for a static one, and its output drives a port of its own. The sampler widens
to as many bits as the widest sampled gate has inputs. Sampled gates observe
the rails and take no part in the handshake. Tap and fill cells are placed by
the flow and never appear in the netlist. A cell of any other kind (a buffer
or a tie cell, for example) stops the generator with a message that names it,
until ``block/sampler.py`` gives that kind a place.

The generator also compares each cell's ports and pin directions in
``flightcells/library.py`` with the ``.SUBCKT`` and ``*.PININFO`` lines of its
CDL, and refuses a configuration that is not TOML, has no ``[library]`` table,
lists cells that are not a list or names a cell that the library lacks.

Place and route
---------------

``make block`` runs the three steps from the project root.

===============  ===================================  ================================================
Step             Run by                               Writes
===============  ===================================  ================================================
netlist          ``block/sampler.py``                 ``block/sampler.v``, committed
place and route  OpenROAD, ``block/pnr.tcl``          ``build/block/sampler.odb``, ``sampler.def``,
                                                      ``pnr.log``
GDS              KLayout, ``block/gds.py``            ``build/block/sampler.gds``
===============  ===================================  ================================================

OpenROAD reads the kit's technology LEF and our two LEF files. The core is
sized for 50% utilisation from the cells' area, as near square as whole rows
allow, plus one site at each row end for a tap. Its lower left corner sits at
(2.88, 5.88) um: a whole number of sites, so that every pin lies on a Metal2
track, and a whole row, because the floorplan snaps the core there. The
margins leave room for the pins.

We make our own tracks. Metal1 runs at y = 0.42 k and Metal2 at
x = 0.24 + 0.48 k, which is where our pins sit. The track file of the kit's
flow platform puts Metal2 on another grid (x = 0.42 k), so it is read only for
Metal3 and above.

``fc_tap_1`` is placed at both ends of every row. The power grid has Metal1
followpins, 0.44 um wide, on the cells' own rails, and Metal4 straps 1.2 um
wide at a 9.6 um pitch with via stacks down to every rail, so VDD and VSS are
each one net over all rows. The straps carry the VDD and VSS pins.

Placement is global and then detailed, with no timing. Every empty site is
then filled with ``fc_fill_4``, ``fc_fill_2`` and ``fc_fill_1``, because a
bare site between two cells would notch their rings, and the script stops
unless the cells cover every site of every row. Signals are routed on Metal2
to Metal5, and the script stops if the detailed router leaves any violation.
The tap and fill cells are found by their LEF class (CORE WELLTAP and CORE
SPACER), so new fill widths are used without a change to the script. OpenROAD
runs on 2 threads. Two runs gave the same DEF.

KLayout reads the DEF over the same LEF files with the layer map of the kit's
flow platform. Wires and vias land on the kit's drawing layers, pins on
datatype 2 and each pin's name as a label on datatype 25 of its metal. The
script then replaces every placed cell's LEF abstract by its GDS from
``build/gds``, and stops if one is missing. It writes no cell outlines and no
instance names, which would land on 189/0 and on the TEXT layer (63/0) that
holds our storage-node labels.

The sampler of this release
---------------------------

The figures below are from the run of ``make block`` within ``make views``
on 2026-12-20 (commit ``74bf028``), read from OpenROAD's reports after routing
in ``build/block/pnr.log``. The sampler now carries four dual-rail bits,
because the widest sampled gate, TH34w2, has four inputs.

==========================  ===============================================
Figure                      Value
==========================  ===============================================
Die                         52.80 x 58.80 um (3104.6 um2)
Core                        47.04 x 47.04 um (2212.8 um2), 8 rows of 98 sites
Cell area, fill excluded    1101 um2 (``report_design_area``)
Utilisation                 50% (``report_design_area``)
Routed wire length          854 um, Metal2 465 um and Metal3 388 um
Vias                        182, 102 of them from Metal1 to Metal2
Detailed routing            0 violations
==========================  ===============================================

================  =========
Cell              Instances
================  =========
``fc_th22_1``     8
``fcs_th22_1``    8
``fc_th23_1``     1
``fcs_th23_1``    1
``fc_th34w2_1``   1
``fcs_th34w2_1``  1
``fc_inv_1``      16
``fc_tap_1``      16
``fc_fill_4``     92
``fc_fill_2``     8
``fc_fill_1``     10
Total             162
================  =========

The ``[routed]`` table of the sign-off configuration names
``build/block/sampler.odb`` and ``build/block/sampler.gds``. In the main
sign-off run of 2026-12-20 (commit ``74bf028`` with the spec benches added) the
routed check passed: the block uses each of the eleven row cells as now drawn,
the kit's KLayout deck found no violation, and LVS matched. The routed check
leaves out the block's timing, antennas and density.
