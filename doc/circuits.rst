Circuits
========

A TH22 gate sets its output Z when both A and B are asserted, clears it when
both have returned to zero, and holds Z in every other input state. We build it
in two topologies on the same template: the proposed gate of the paper on
low-power, high-speed NCL gates (section III), ``fc_th22_1``, and the static
gate, ``fcs_th22_1``. All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at
1.2 V, and every size below is the one in the cell's CDL, which the layout
script reads. The sizes come from the ngspice sweeps of ``sizing/th22.py``,
reported in "TH22 sizing". The output driver of each gate
matches the kit's drive-1 cells (NMOS 0.74 um, PMOS 1.12 um).

Proposed TH22
-------------

The set network pulls N1 low when A and B are both high. The reset network is
a NOR of the inputs, so N2 is high only when both inputs are low. The state is
held by a loop of a NOR of N1 and N2 (node X) and the feedback inverter from X
back to N1. This loop is the paper's gate. The output inverter drives Z from
N1, outside the loop::

        A ──┬── reset NOR ── N2 ───────────────┐
        B ──┤                                  ▼
            └── set stack (A, B in series) ── N1 ──► loop NOR ──► X
                                               ▲  │               │
                                               │  └─► output inverter ──► Z
                                               └─── feedback inverter ◄──┘

When both inputs fall, N2 rises, X falls, the feedback PMOS pulls N1 high and
the output inverter pulls Z low as N1 rises. When both inputs rise, the set
stack pulls N1 low against the feedback PMOS, Z rises through the output
inverter, N2 falls and X rises; X then turns the feedback NMOS on and the
feedback PMOS off. In every other input state N2 is low and the loop holds N1
and X.

The paper takes Z from the NOR itself, so the output load sits inside the
loop. With 300 fF on Z that gate latched a false DATA at tt, ss and fs: Z fell
so slowly that N1 had not recovered when a partial DATA pulled N2 down (second
review of the plan, case 1). A first fix gave the loop its own small NOR and
kept an output NOR beside it, and then failed the other way at 1 fF, because
the output NOR let Z fall before X. With Z driven from N1, Z falls only as N1
rises, so N1's recovery is well under way when Z crosses 50%, at any load.
Note that this is a matter of timing, not of thresholds: on a rising N1 the
output inverter trips some 20 mV below the loop NOR, and the turnaround margin
(at least 99 ps at 1 fF in the sizing run) comes from the time that N2, X and
N1 take to move. The storage nodes of the proposed gate are N1 and X, and Z is
a driven output.

Every device, network by network (W in um, all 0.13 um long)::

        set stack and feedback          reset NOR (N2)
        inverter onto N1

               VDD                          VDD
                │                            │
         X ──o| MPF 0.60             A ──o| MPRA 1.12
                │                            │ Y0
        N1 ─────┼──────────┐         B ──o| MPRB 1.12
                │          │                 │
         A ──| MNSA 1.48   X ──| MNF 0.30    N2 ─────┬───────────┐
                │ X1       │                 │           │
         B ──| MNSB 1.48  VSS        A ──| MNRA 0.30   B ──| MNRB 0.30
                │                            │           │
               VSS                          VSS         VSS

        loop NOR (X)                    output inverter

               VDD                          VDD
                │                            │
        N1 ──o| MPL1 1.48            N1 ──o| MPO 1.12
                │ W                          │
        N2 ──o| MPL2 1.48             Z ─────┤
                │                            │
         X ─────┼───────────┐        N1 ──| MNO 0.74
                │           │                │
        N1 ──| MNL1 0.30   N2 ──| MNL2 0.30  VSS
                │           │
               VSS         VSS

=================  ======  =====  ====  ======  =========
Network            Device  Drain  Gate  Source  W/L (um)
=================  ======  =====  ====  ======  =========
set                MNSA    N1     A     X1      1.48/0.13
set                MNSB    X1     B     VSS     1.48/0.13
reset              MPRA    Y0     A     VDD     1.12/0.13
reset              MPRB    N2     B     Y0      1.12/0.13
reset              MNRA    N2     A     VSS     0.30/0.13
reset              MNRB    N2     B     VSS     0.30/0.13
loop NOR           MNL1    X      N1    VSS     0.30/0.13
loop NOR           MNL2    X      N2    VSS     0.30/0.13
loop NOR           MPL1    W      N1    VDD     1.48/0.13
loop NOR           MPL2    X      N2    W       1.48/0.13
feedback inverter  MNF     N1     X     VSS     0.30/0.13
feedback inverter  MPF     N1     X     VDD     0.60/0.13
output inverter    MNO     Z      N1    VSS     0.74/0.13
output inverter    MPO     Z      N1    VDD     1.12/0.13
=================  ======  =====  ====  ======  =========

The paper's gate has 12 devices; ours has 14, the output inverter being the
two more. The sizes are those that the output-form study chose for this form
("TH22 output forms"). The feedback PMOS is at minimum length, so
that N1 recovers quickly after NULL, and the set stack is then sized to
overpower it at sf 1.08 V, -40 C and 125 C. The set devices and the loop
NOR's series PMOS are 1.48 um, wider than their bands, so each is drawn as two
0.74 um fingers. The wide loop PMOS holds X high and shortens the time from
Z's DATA rise to X's latch, which is what the release bench measures.

The price of the ordering is the NULL delay, which passes through N2, X, N1
and the output inverter: 227 ps at tt and 356 ps at ss with 10 fF on the
schematic, and 251 ps and 401 ps extracted, against 138 ps and 212 ps for the
static gate's schematic (runs of ``sizing/th22.py``'s data_delay of
2026-12-20 on the schematic and on the netlist of ``signoff extract``).

The layout puts the feedback inverter beside the loop NOR's X drain, so X is
one short column across the rings with a Metal1 run to each feedback gate.
With the feedback inverter at the far end of the cell, as first drawn, X
carried 2.67 fF of wiring and the extracted gate failed the release bench at
1 fF by 2 to 14 ps. X now carries 1.29 fF, and the release window at 1 fF is
-3.9 ps at sf -40 C, the tightest corner (the windows of the redrawn cell in
the report on TH22 output forms, section "Extracted confirmation").

Proposed TH23 and TH34w2
------------------------

The proposed TH23 and TH34w2 are the proposed TH22 with a wider set network
and a wider reset NOR. The loop NOR, the feedback inverter and the output
inverter keep their TH22 sizes, and the runs of the reports on TH23 sizing and
on TH34w2 sizing, proposed gate, confirm them against the larger N1.

``fc_th23_1`` sets N1 through three series pairs (AB, AC and BC), each 1.48 um
in two fingers, because a single pair must win the fight against the feedback
PMOS alone, as the TH22 stack does. ``fc_th34w2_1`` sets N1 through the A
pairs (AB, AC, AD) at 1.48 um and the BCD chain at 2.22 um, drawn as three
0.74 um chains. Each A pair has its own A device, because one A device above
B, C and D in parallel would put eight finger gates on one inner node. The
reset PMOS stacks keep 1.12 um, three and four deep. Widening them by depth
would take two fingers per input and double the reset load on every input,
for a NULL some 7% (TH23) to 11% (TH34w2) faster on the schematic.

============  =======  ======  =========  ==========================================
Cell          Devices  Sites   um2        Slowest set fight, Z / X at 90%, schematic
============  =======  ======  =========  ==========================================
fc_th22_1     14       15      42.34      see the report on TH22 sizing
fc_th23_1     20       27      76.20      226 / 182 ps (sf -40 C, A then C)
fc_th34w2_1   31       37      104.43     246 / 203 ps (sf -40 C, B C D)
============  =======  ======  =========  ==========================================

Both cells are wide. The set network sits on one NMOS strip, and most of the
PMOS band above it holds only the input and N1 routing, so a later drawing
with the reset and loop PMOS over the set strip would save several sites.

Static TH22
-----------

The static gate keeps its state on the inverted node N, and an output
inverter drives Z from N. Four networks meet at N::

        VDD ── reset (A, B in series) ──────────────────┐
        VDD ── hold0: (Z, A) in series ─┐               │
        VDD ── hold0: (Z, B) in series ─┴───────────────┤
                                                        N ──► output inverter ──► Z
        VSS ── hold1: (Z, A) in series ─┬───────────────┤
        VSS ── hold1: (Z, B) in series ─┘               │
        VSS ── set (A, B in series) ────────────────────┘

Every device (W in um, all 0.13 um long)::

               VDD                  VDD                  VDD
                │                    │                    │
         B ──o| MPRB 1.12     Z ──o| MPHZA 0.42    Z ──o| MPHZB 0.42
                │ Y0                 │ H0A                │ H0B
         A ──o| MPRA 1.12     A ──o| MPHA 0.42     B ──o| MPHB 0.42
                │                    │                    │
         N ─────┴────────────────────┴────────────────────┤
                │                    │                    │
         A ──| MNSA 0.74      A ──| MNHA 0.30      B ──| MNHB 0.30
                │ X1                 │ H1A                │ H1B
         B ──| MNSB 0.74      Z ──| MNHZA 0.30     Z ──| MNHZB 0.30
                │                    │                    │
               VSS                  VSS                  VSS

         output inverter: N ──o| MPO 1.12 from VDD to Z, N ──| MNO 0.74 from Z to VSS

The set network pulls N low when both inputs are high, and the reset network
pulls it high when both are low. Hold0 keeps N high while Z is low and some
input is low, and hold1 keeps N low while Z is high and some input is high.
Hold0 and hold1 are the complements of set and reset, so no two networks
ever fight.

The textbook gate draws each hold network as two input devices in parallel,
in series with one device gated by Z (12 devices). The node between them then
joins three devices, which a single diffusion strip cannot hold, and this
template has no free Metal1 track to join a second piece of it. We therefore
draw each hold network as one series pair per input, 14 devices in all, with
the same logic. The sizing report measures both forms: the 14-device form
loads Z with two more hold gates, and the two differ by at most 7 ps in the
contention test and 3% in hold current.

===============  ======  =====  ====  ======  =========
Network          Device  Drain  Gate  Source  W/L (um)
===============  ======  =====  ====  ======  =========
set              MNSA    N      A     X1      0.74/0.13
set              MNSB    X1     B     VSS     0.74/0.13
reset            MPRA    N      A     Y0      1.12/0.13
reset            MPRB    Y0     B     VDD     1.12/0.13
hold1            MNHA    N      A     H1A     0.30/0.13
hold1            MNHZA   H1A    Z     VSS     0.30/0.13
hold1            MNHB    N      B     H1B     0.30/0.13
hold1            MNHZB   H1B    Z     VSS     0.30/0.13
hold0            MPHA    N      A     H0A     0.42/0.13
hold0            MPHZA   H0A    Z     VDD     0.42/0.13
hold0            MPHB    N      B     H0B     0.42/0.13
hold0            MPHZB   H0B    Z     VDD     0.42/0.13
output inverter  MNO     Z      N     VSS     0.74/0.13
output inverter  MPO     Z      N     VDD     1.12/0.13
===============  ======  =====  ====  ======  =========

Static TH23
-----------

``fcs_th23_1`` is the static gate of TH23 (Z rises when two of A, B and C are
high). Its set network is three series pairs (AB, AC and BC) on N, and its
reset stack is A, C and B in series from VDD. The hold networks follow the TH22
form: hold1 is one pair of an input device and a Z-gated device per input, and
hold0 is one series triple per pair of inputs (two input devices and a Z-gated
device), so that no inner node joins three devices. The hold0 triples are one
deeper than in TH22 and are widened by that depth to 0.63 um. The three-deep
reset stack keeps 1.12 um, because widening it would take two 0.84 um fingers
per input and double the reset load on every input. The NULL path is slower than
in TH22 for that reason. The gate has 26 devices, 13 of each type, and the
cell is 16 sites wide (45.16 um2).

==========  =========================  ======================  =========
Network     Devices                    Conducts when           W (um)
==========  =========================  ======================  =========
set         MNS1A-MNS1B, MNS2A-MNS2C,  two inputs high         0.74
            MNS3B-MNS3C
reset       MPRA, MPRC, MPRB           all inputs low          1.12
hold1       MNHA-MNHZA, MNHB-MNHZB,    Z high, an input high   0.30
            MNHC-MNHZC
hold0       MPH1A-MPH1B-MPH1Z,         Z low, two inputs low   0.63
            MPH2A-MPH2C-MPH2Z,
            MPH3B-MPH3C-MPH3Z
output      MNO, MPO                   inverter of N           0.74, 1.12
==========  =========================  ======================  =========

Static TH34w2
-------------

``fcs_th34w2_1`` (Z rises on AB + AC + AD + BCD, A counted twice) follows the
same form. Set is four series chains (AB, AC, AD and BCD) at 0.74 um, reset
the four-deep PMOS stack at 1.12 um, hold1 one input and Z pair per input at
0.30 um, and hold0 one chain for each product of the complement (!A!B, !A!C,
!A!D and !B!C!D), each with its own Z device, 0.63 um three deep and 0.84 um
four deep. Sharing the A device in set or a Z device in hold0 would put four
or five devices on one inner node, which a strip cannot hold. The gate has 36
devices and the cell is 22 sites wide (62.09 um2). The four-deep reset stack
makes its NULL slow (480 to 541 ps at tt with 23.4 fF).

Inverter
--------

``fc_inv_1`` is the drive-1 inverter, MN0 0.74/0.13 um and MP0 1.12/0.13 um,
as the kit's ``sg13g2_inv_1``.

Held states and the logic-vector step
-------------------------------------

A storage node whose keeper is cut still holds its charge for microseconds,
so a logic check with nanosecond vectors would pass a gate with no keeper.
Each threshold gate therefore sets ``step_ns`` for the logic check to at
least ten times the time that its slowest-drifting storage node needs to move
0.5 V at ss (1.08 V, 125 C) with its keeper cut. That drift time is

    t = C * 0.5 V / I

where C is the node's capacitance and I the off-state leakage that discharges
it. I and the schematic part of C come from ngspice on the schematic at ss: I
from an operating point with the node held by a source and the keeper cut, C
from the imaginary part of the small-signal current at 100 MHz. The wiring
part of C is the sum of the capacitors on the node in the netlist of
``signoff extract``, which is the one that the logic check simulates. Each row
is the held state with the shortest drift.

============  ====  ====================  ============  ===========  ======  ========  =======
Gate          Node  Held state            Devices (fF)  Wiring (fF)  I (pA)  Drift     step_ns
============  ====  ====================  ============  ===========  ======  ========  =======
fc_th22_1     N1    Z low, B high         5.65          3.55         304     15.1 us   152000
fc_th22_1     X     Z low, A or B high    3.20          1.29         759     3.0 us
fcs_th22_1    N     Z high, B high        6.56          2.34         869     5.1 us
fcs_th22_1    Z     Z low, A high         3.75          2.58         436     7.3 us    73000
fc_th23_1     N1    Z low, B high         8.20          4.60         674     9.5 us    95000
fc_th23_1     X     Z low, an input high  3.20          1.66         759     3.2 us
fcs_th23_1    N     Z high, C high        8.28          3.85         1080    5.6 us
fcs_th23_1    Z     Z low, an input high  5.69          4.20         436     11.3 us   114000
fc_th34w2_1   N1    Z low, B and C high   10.13         5.31         1030    7.5 us    75000
fc_th34w2_1   X     Z low, an input high  3.20          1.82         759     3.3 us
fcs_th34w2_1  N     Z high, C high        10.10         5.43         1810    4.3 us
fcs_th34w2_1  Z     Z low, B high         7.34          5.54         436     14.8 us   148000
============  ====  ====================  ============  ===========  ======  ========  =======

For example, N1 of the proposed TH22: 5.65 fF of devices and 3.55 fF of
wiring, times 0.5 V over 304 pA, is 15.1 us, so the step is 152 us. The
static TH22 figures come from the run ``python3 sizing/th22.py`` of
2026-12-19, and the proposed TH22's from its run with ``--skip-sweeps --bench
drift`` of 2026-12-20 at the resized schematic. The static TH23 and TH34w2
figures come from the same drift measurement applied to their schematics on
2026-12-20 (every held state of TH34w2), which gave the TH22 rows again to the
digit. The proposed TH23 and TH34w2 rows come from the runs of
``sizing/th23.py`` and ``sizing/th34w2.py`` of 2026-12-20 on their
schematics, over every held state. The wiring column is read from the
extracted netlists of 2026-12-20. Z's schematic capacitance in the static
TH23 agrees with a hand sum of its three on-state 0.63 um hold0 gates (about
4.3 fF at 17.5 fF/um2) plus about 1.3 fF of off gates, drains and overlaps.
``signoff/flightcells.toml`` sets these steps.

X and Z keep their drivers when the keeper is cut, so for them I is the
current of the driver's off half, and the row is a bound rather than a real
drift. The longest drift sets the step, rounded up to a whole microsecond.

Note that the planted keeper cut of the proposed gate fails sooner than
through drift: with the feedback inverter's output cut from N1, nothing pulls
N1 high again after the first DATA, so Z never falls on the first NULL. The
held-high N1 state, which sets the step, does not occur in the cut gate, and
the step is kept to follow the drift rule for every threshold gate.
