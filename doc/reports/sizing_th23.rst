TH23 sizing
===========

The proposed TH23, ``fc_th23_1``, is the proposed TH22 with a set network of
three series pairs (AB, AC and BC) and a three-input reset NOR. Its devices
take the sizes of ``fc_th22_1`` by role, and this report gives the runs that
confirm them on the schematic. Z is an inverter of N1, as the output-form study
(TH22 output forms) chose for every proposed gate, and the storage nodes are
N1 and X.

The figures come from ``python3 sizing/th23.py`` on 2026-12-20 (ngspice 45,
one thread a run, two runs at a time, 2 min 47 s), which simulates
``cdl/fc_th23_1.cdl`` with the kit's models and junctions in the kit's
schematic form (AD = W x 0.34 um), and from
``python3 sizing/th23.py --extracted build/th23/extracted/fc_th23_1.spice`` on
the same day, which runs the fight and turnaround benches on the netlist of
``signoff extract`` of the drawn cell. The script writes its tables to
``build/sizing/th23/th23_results.txt`` and ``build/sizing/th23/extracted/``.

Devices
-------

=========================  ======================================  ============  ==============================
Part                       Devices                                 W (um)        From fc_th22_1
=========================  ======================================  ============  ==============================
set, AB                    MNS1A (N1 side), MNS1B                  1.48          set stack, two 0.74 um fingers
set, AC                    MNS2A (N1 side), MNS2C                  1.48          set stack, two 0.74 um fingers
set, BC                    MNS3C (N1 side), MNS3B                  1.48          set stack, two 0.74 um fingers
reset PMOS, VDD to N2      MPRA, MPRC, MPRB                        1.12          reset PMOS, not widened
reset NMOS, N2 to VSS      MNRA, MNRB, MNRC                        0.30          reset NMOS
loop NOR                   MNL1, MNL2 / MPL1, MPL2                 0.30 / 1.48   loop NOR
feedback inverter          MNF / MPF                               0.30 / 0.60   feedback inverter
output inverter            MNO / MPO                               0.74 / 1.12   output inverter
=========================  ======================================  ============  ==============================

Every device is 0.13 um long, and the gate has 20 devices. Only one set
pair conducts when exactly two inputs are high, so each pair must win the
fight against the feedback PMOS alone, as the TH22 stack does, and keeps its
1.48 um. The reset PMOS stack is one deeper than in TH22 and would be widened
to 1.68 um by its depth. That does not fit the 1.12 um PMOS band, so it would
take two 0.84 um fingers per input, three more gates, and twice the reset gate
load on every input. The last table shows what it would buy: a NULL about
7% faster. We keep 1.12 um, as the static TH23 does.

Benches
-------

The benches are those of the TH22 sizing report, with three inputs. Inputs
are ideal sources with 50 ps ramps, and Z carries 10 fF unless a table says
otherwise.

===========  ===============================================================  ======================
Bench        Stimulus and figure                                              Limit
===========  ===============================================================  ======================
fight        From NULL, one input of a pair rises at 0.5 ns and the other     Z and X at 90% of VDD
             at 1.5 ns, the third input low, for each of the six orders.      within 1 ns
             Time from the last input at 50% to Z and to X at 90% of VDD.
             The table gives the slowest order.
recovery     DATA of all three inputs, then all fall. X falling to N1         recorded
             rising and N1 rising to Z falling, at VDD/2.
turnaround   As recovery, then each input alone rises again with its 50%      Z stays below 10% of
             point at Z's 50% fall.                                           VDD with no rebound
hold         Each of the six held states (Z low or high, one input high),     at least 5 uA at tt,
             then a DC current ramped into a low storage node or out of a     ss and fs
             high one. Log bisection from 0.1 uA to 3 mA in 10 steps.
drift        The storage node held by a source at ss (1.08 V, 125 C), N1      sets step_ns
             with the feedback inverter's output moved to a net of its
             own, X through the current of its NOR's off half.
NULL delay   All inputs rise together and fall together. Inputs at 50% to     recorded
             Z at 50% on the fall.
===========  ===============================================================  ======================

A Z-high state is reached through a DATA of its input and one partner (A with
B, B with C, C with A), after which the partner falls.

Figures
-------

The set fight at sf is the one that bounds the feedback PMOS. The slowest
order at every corner is A then C, where the AC pair alone pulls N1 low.

=============  ==============  ==============  ==============  ==============
Corner         Z at 90%,       X at 90%,       Z at 90%,       X at 90%,
               schematic (ps)  schematic (ps)  extracted (ps)  extracted (ps)
=============  ==============  ==============  ==============  ==============
sf, -40 C      226             182             248             209
sf, 125 C      224             176             240             195
ss             276             214             295             240
=============  ==============  ==============  ==============  ==============

Every figure is under a third of the 1 ns limit. The worst schematic figure,
276 ps for Z at ss, is 45 ps longer than the 231 ps of fc_th22_1 in the
output-form study, and N1 recovers in 134 ps at ss against 102 ps there. N1
carries the drains of three set pairs, against one in TH22.

Recovery and turnaround at ss, and at tt with 1 fF:

======  =========  ==============  ==============  ==============  ==============  ==========
Corner  Load (fF)  X to N1,        N1 to Z,        X to N1,        N1 to Z,        Turnaround
                   schematic (ps)  schematic (ps)  extracted (ps)  extracted (ps)
======  =========  ==============  ==============  ==============  ==============  ==========
ss      1          134             63              162             69              pass
ss      10         134             120             162             129             pass
tt      1          84              38              100             41              pass
======  =========  ==============  ==============  ==============  ==============  ==========

No turnaround run showed a rebound of Z, on the schematic or the extracted
netlist, for any of the three returning inputs.

The least hold current of each storage node over the six held states:

======  ====  ========================  =========
Corner  Node  Held state                Hold (uA)
======  ====  ========================  =========
tt      N1    Z low, A high             89.4
tt      X     Z low, A high             92.1
ss      N1    Z high, A high            50.4
ss      X     Z low, A high             48.9
fs      N1    Z low, A high             58.0
fs      X     Z low, A high             64.8
======  ====  ========================  =========

The fs corner is at 1.08 V and 125 C. Every figure is more than nine times the
5 uA limit. X is loaded as in TH22, and its least current at ss, 48.9 uA, is
the figure that the output-form study gives for fc_th22_1.

Windows of the extracted cell
-----------------------------

The turnaround and release windows of the specification were found on the same
extracted netlist by ``table()`` of ``flightcells/windows.py`` (every corner of
its benches at 1 fF and 300 fF, two runs at a time, 26 min, 2026-12-20), with
the inputs at the least transition of the Liberty grid. A window is the earliest offset of the moving input's 50% point from Z's 50%
crossing at which the gate still holds, so a negative window passes. The table
gives the worst choice of moving input at each corner.

=============  ===============  ===============  ===============  ===============
Corner         Turnaround,      Turnaround,      Release,         Release,
               1 fF (ps)        300 fF (ps)      1 fF (ps)        300 fF (ps)
=============  ===============  ===============  ===============  ===============
tt             -130.2           -816.4           -11.7            -853.5
ss             -215.2           -1000 or less    -21.5            -1000 or less
fs, 125 C      -158.9           -984.4           -19.5            -1000 or less
sf, -40 C      -174.9           -1000 or less    -9.8             -890.6
sf, 125 C      -159.1           -1000 or less    -15.6            -929.7
=============  ===============  ===============  ===============  ===============

Every window passes. The worst turnaround at 1 fF is B rising again, and the
worst release at every corner is B falling while A stays high. The narrowest
figure is the release at sf and -40 C with 1 fF, 9.8 ps. The fs and sf
corners are at 1.08 V.

Drift and step_ns
-----------------

Each node's drift is its shortest over the six held states, and step_ns is
ten times the longest of these, rounded up to 1 us, as the Circuits page
gives it (Held states and the logic-vector step). The N1 rows differ only in
which input is high.

====  ======================  ==========  ===========  ==========
Node  Held state              C (fF)      I (pA)       Drift
====  ======================  ==========  ===========  ==========
N1    Z low, B high           8.20        674          6.08 us
N1    Z low, A high           8.38        613          6.83 us
N1    Z low, C high           8.29        643          6.44 us
X     Z low, any input high   3.20        759          2.11 us
====  ======================  ==========  ===========  ==========

N1 held low drifts far more slowly (296 to 361 us), and X held high 32.1 us.
For example, N1 with B high: 8.20 fF times 0.5 V over 674 pA is 6.08 us. The
step is therefore 61000 ns, against 93000 ns for fc_th22_1. N1 carries three
set pairs, which both load it and leak from it, where TH22 has one.

Reset stack width
-----------------

======================  =====================  =====================
Reset PMOS width (um)   NULL delay, tt (ps)    NULL delay, ss (ps)
======================  =====================  =====================
1.12 (drawn)            294                    463
1.68 (by its depth)     275                    432
======================  =====================  =====================

The widened stack was run as single devices of 1.68 um, so its figures leave
out the extra diffusion of the fingers that the layout would need.

Drawn cell
----------

The layout of ``flightcells/cells/th23.py`` is 27 sites wide (76.20 um2), and
Magic extracts 15.4 fF of wiring capacitance from it. Both figures are from a
sign-off run of 2026-12-20 with ``--only drc,abutment,lvs,pex,lef,original``
on a configuration of this cell with ``fc_tap_1`` and ``fc_fill_1``, in which
every one of those checks passed. The set pairs take most of the width: twelve
0.74 um fingers in one NMOS strip, with the reset NMOS at its two ends. The
fight and turnaround figures of the extracted netlist above come from that
layout.
