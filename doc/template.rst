Cell template
=============

Every flightcells cell sits on ``fc_site``, which is 0.48 um wide and 5.88 um
high (14 Metal1 tracks of 0.42 um). Widths are whole sites. Rows flip as usual,
so a row shares its VSS rail with the row below and its VDD rail with the row
above. The site is in ``lef/fc_site.lef`` (CLASS CORE, SYMMETRY Y). All rule
numbers below come from ``rules/sg13g2.toml``. The layout scripts derive
their few diffusion lengths from those rules and from the positions of the
devices that they line up with.

Rails, pins and tracks
----------------------

The rails are Metal1, 0.44 um wide, VSS centred on y = 0 and VDD on y = 5.88,
across the full width. Signal pins are Metal1 pin shapes (8/2) with a label on
8/25 in the top cell. Each signal pin holds a via landing of 0.21 by 0.29 um
centred on a cross point of the Metal1 tracks (y = 0.42 k) and the Metal2
tracks (x = 0.24 + 0.48 k), so a router can drop a Via1 on the grid. The layout
script searches the free cross points next to the pin's own Metal1 and keeps
0.18 um (M1.b) from other nets and 0.09 um from the cell sides, half of M1.b,
because the neighbour keeps the other half. Cells use no Metal2.

Rings and ties
--------------

Every cell carries two full guard rings. The ptap ring is P+ Activ under pSD
round the NMOS band, and the ntap ring is N+ Activ in NWell round the PMOS
band. Rings are 0.30 um wide (ring.width) and keep 0.40 um (ring.gap) from any
device Activ. The outer segments lie under the rails and are contacted every
0.48 um. The side segments are centred on the cell edges, so an abutted
neighbour, flipped or not, draws the same shape on the shared edge and the two
form one segment. This puts Activ, pSD and NWell up to 0.39 um beyond the
prBoundary, but no metal.

The inner segments face each other across the NWell edge. Input and output
columns cross them on Metal1, so they are contacted only between columns,
through Metal1 islands of 0.30 by 0.32 um that the LEF lists as obstructions.
Where a channel wire passes close above or below the ring, a flat island of
0.42 by 0.22 um is used instead. Each gate places its islands so that no two
contacts on an inner segment are more than 4.8 um apart, and none is more than
2.4 um from a cell edge (LU.d and LU.d1 allow 6 um from a contact).

The one-site cells ``fc_fill_1`` and ``fc_tap_1`` draw tie Activ and pSD solid
across the site, from the outer segment to the inner one of each ring. Two
side segments on the edges of one site would leave a 0.18 um notch (Act.b
asks 0.21 um), so the solid site merges with the neighbours on both sides
instead. Wider fill cells continue the four ring strips and the wells, with one
island on each inner segment. The block flow must fill every empty site for
the same reason. ``fc_tap_1`` adds a column of contacts from each rail into its
tie, and its LEF class is CORE WELLTAP, for OpenROAD's row set-up.

Vertical budget
---------------

We first drew the 12-track template of the specification (5.04 um). Its
device budget closes (Wn + Wp up to 1.98 um), but its routing does not. The
inner ring segments leave no way for poly from one band to the other, so every
net that joins the two bands, and every crossing of two nets, must be made in
Metal1 over the rings. With one row of gate pads in each band, TH22 could not
be drawn planar: in the proposed gate the set and reset devices of input B sit
on both sides of the N2 drain, and the N1 and Z pair is cross-coupled, so one
net always encloses another. The height therefore moved to 14 tracks
(5.88 um) for every cell in one step, and no rule was eased.

The two extra tracks buy a second row of gate pads in each band. A poly bar in
row 2 joins gates of one net and passes over gates whose pads sit in row 1,
because those gate lines end in row 1. The devices keep exactly the kit's
drive-1 output pair, NMOS 0.74 um and PMOS 1.12 um, so Wn + Wp is 1.86 um and
wider devices are fingered.

The table was measured from the drawn ``fc_fill_4`` (rails and rings) and
``fcs_th22_1`` (devices, pads and wells) by ``make bands``, on the GDS of
``make gds`` at the commit that adds this page (2026-12-19). The test
``tests/test_bands.py`` holds the drawn cells to the template's numbers.

==============================  ======  ======  ==============================
Band (y in um)                  From    To      Set by
==============================  ======  ======  ==============================
VSS rail, Metal1                 -0.22    0.22  rail_width
ptap outer segment, Activ        -0.15    0.15  ring.width, centred on the edge
NMOS Activ                        0.55    1.29  ring.gap, nmos_width
gate pads, row 1                  1.36    1.66  Gat.d, Cnt.e
gate pads, row 2                  1.84    2.14  Gat.b
inner ptap segment, Activ         2.21    2.51  Gat.d, ring.width
NWell lower edge                  2.75    2.75  NW.f
inner ntap segment, Activ         2.99    3.29  NW.e, ring.width
gate pads, row 2                  3.36    3.66  Gat.d, Cnt.e
gate pads, row 1                  3.84    4.14  Gat.b
PMOS Activ                        4.21    5.33  Gat.d, ring.gap
ntap outer segment, Activ         5.73    6.03  ring.width, centred on the edge
VDD rail, Metal1                  5.66    6.10  rail_width
NWell upper edge                  6.27    6.27  NW.e
==============================  ======  ======  ==============================

The pSD over the PMOS band reaches 0.30 um beyond the device band (pSD.i),
from 3.91 to 5.63 um, and from 0.25 um inside each cell edge. The pSD of the
ptap ring encloses its Activ by 0.03 um (pSD.c1). The NWell reaches 0.39 um
beyond the side edges (NW.e round the side segments).

Routing inside a cell
---------------------

Cells route in Metal1 and poly only. Each band has one Metal1 track under its
gate pads: the NMOS track at y = 1.09 runs above VSS contacts, which are kept
low, and the PMOS track at y = 4.75 runs between signal contacts, kept low,
and VDD contacts, kept high. Three Metal1 channel tracks (y = 2.38, 2.75 and
3.12) run over the rings, and one poly wire in the NWell gap (y = 2.75),
contacted at both ends, crosses under the Metal1 columns. The static TH23 needs
one more PMOS net along its band, so a lane at y = 4.38 runs just above the
row-1 pads, M1.b clear of both the pads and the PMOS track. A width step inside a
diffusion strip falls Act.c (0.23 um) from the wider gate and Gat.d (0.07 um)
from the narrower one.

Areas
-----

Areas are width times height from the LEF, as the sign-off's ``area_um2``
figures give them in the run ``signoff run signoff/flightcells.toml`` of
2026-12-19 at commit ``95083ea`` (``fcs_th23_1``, ``fcs_th34w2_1``, the resized
``fc_th22_1``, ``fc_th23_1`` and ``fc_th34w2_1`` from the LEF written by
``make lef`` on 2026-12-20).

==============  =====  ==========  ===========================
Cell            Sites  Area (um2)  Against sg13g2_and2_1 (9.07)
==============  =====  ==========  ===========================
fc_th22_1          15       42.34  4.67 times
fcs_th22_1         11       31.05  3.42 times
fc_th23_1          27       76.20  8.40 times
fcs_th23_1         16       45.16  4.98 times
fc_th34w2_1        37      104.43  11.51 times
fcs_th34w2_1       22       62.09  6.84 times
fc_inv_1            4       11.29  1.24 times
fc_tap_1            1        2.82
fc_fill_1           1        2.82
fc_fill_2           2        5.64
fc_fill_4           4       11.29
==============  =====  ==========  ===========================

Most of the extra area goes into the two rings and their gaps: the bands
between the NMOS and PMOS devices take 2.92 um of the 5.88 um height, and each
cell loses 0.55 um at each side to its side segments and ring gap. The
proposed TH22 is wider still, because its 14 devices include a loop NOR and an
output inverter that keep the output load out of its feedback loop (Circuits,
section "Proposed TH22"). The proposed TH23 and TH34w2 are wider again,
because their set networks fill one NMOS strip while much of the PMOS band
above it carries only routing.
