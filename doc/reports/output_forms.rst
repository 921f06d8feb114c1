TH22 output forms
=================

The proposed TH22 keeps one loop in every form. The set network pulls N1
low, the reset network makes N2 the NOR of the inputs, a NOR of N1 and N2
drives the loop node, and the feedback inverter closes the loop onto N1. The
forms differ only in where Z is taken and which node drives the feedback
inverter. We compared four forms with the static TH22 on the same schematic
benches and chose one by the rule of the flightcells architecture (section
Proposed topology).

================  ======================  =================================  ==========  =======  =========
Form              Schematic               Z from                             Feedback    Devices  Storage
                                                                             from                 nodes
================  ======================  =================================  ==========  =======  =========
paper             ``fcpaper_th22_1``      NOR(N1, N2), drive 1, in the loop  Z           12       N1, Z
two NORs          ``fctwonor_th22_1``     NOR(N1, N2), drive 1, beside the   X           16       N1, X
                                          loop NOR
inverter from N1  ``fc_th22_1``           inverter of N1, drive 1            X           14       N1, X
buffered NOR      ``fcbuffered_th22_1``   X through two inverters, the last  X           16       N1, X
                                          drive 1
static, 14        ``fcs_th22_1``          inverter of N, drive 1             hold        14       N, Z
                                                                             networks
static, 12        ``fcs_th22_12``         inverter of N, drive 1             hold        12       N, Z
                                                                             networks
================  ======================  =================================  ==========  =======  =========

The schematics of the three new forms are in ``sizing/forms/`` and hold the
chosen sizes. The inverter from N1 is ``cdl/fc_th22_1.cdl``, and the static
gates are ``cdl/fcs_th22_1.cdl`` and ``sizing/fcs_th22_12.cdl``. Every output
driver is the kit's drive-1 pair (NMOS 0.74 um, PMOS 1.12 um). An output NOR
has its two series PMOS widened by their depth to 2.24 um, and the output
NOR of the two forms that have one takes N1 on the PMOS next to Z, because
N1 is the later input on a DATA rise. Every device is at the minimum length
of 0.13 um.

Runs
----

Every figure comes from ``python3 sizing/forms.py`` on 2026-12-20 (ngspice
45, one thread a run, six runs at a time on 8 cores, beside another job that
ran its own benches). The script reuses the benches of ``sizing/th22.py`` and
runs the window benches of ``flightcells/windows.py`` on each form written as
a SPICE subcircuit. Three runs made the figures.

========================================================  ==========  ==================================================
Command                                                   Wall time   Gives
========================================================  ==========  ==================================================
``python3 sizing/forms.py --only-sweeps`` (round 1)       39 min      the first sweep round
``python3 sizing/forms.py --only-sweeps --round 2``       13 min      the second sweep round
``python3 sizing/forms.py --skip-sweeps``                 36 min      every figure of the chosen sizes and the choice
========================================================  ==========  ==================================================

The first round ran before the second round was added to the script, so its
command had no ``--round``. It is now ``--round 1``. The script writes its
tables to ``build/sizing/forms/``. All figures are from schematic netlists
without layout parasitics, with junction areas as the kit's schematics give
them (AD = W x 0.34 um).

Benches
-------

The delay, contention, hold and critical-charge benches are those of the
TH22 sizing report, at the same corners. The contention bench now reads X at
90% of VDD, as the specification asks (the TH22 sizing report read it at
50%). The window benches are new.

===========  =================================================================  ============================
Bench        Stimulus and figure                                                Limit
===========  =================================================================  ============================
delay        Both inputs rise together, then fall together, 50 ps ramps,        recorded; the cycle is
             10 fF on Z. DATA and NULL are the inputs at 50% to Z at 50%.       DATA plus NULL
contention   NULL, one input rises, the other 1 ns later, in both orders,       Z and X at 90% of VDD
             10 fF on Z, at sf (1.08 V, -40 C and 125 C) and ss.                within 1 ns
hold         A DC current ramped into a low or out of a high storage node in    at least 5 uA at tt, ss,
             each of the four held states. The sweeps test 5 uA alone, and      fs
             the chosen sizes get the full log bisection (0.1 uA to 3 mA).
turnaround   DATA, both inputs fall, then A alone or B alone rises again at     window at most 0
             an offset from Z's 50% fall. The window is the earliest offset
             at which Z still enters 10% of VDD and stays there.
release      Both inputs rise, and A or B falls again at an offset from Z's     window at most 0
             50% rise. The window is the earliest offset at which Z still
             enters 90% of VDD and stays there.
Qcrit        EXP current pulse (10 ps, 100 ps) into a low or out of a high      not below the static
             storage node at tt with 10 fF on Z, 9-step log bisection from      twin's weakest node
             0.01 fC to 200 fC.
===========  =================================================================  ============================

The window benches take the inputs at the least transition of the Liberty
grid (0.0186 ns), which is a full linear ramp of 31 ps. They find the window
by a 10-step bisection between -1 ns and +1 ns, so a window is resolved to
2 ps, and they give the worse of the two inputs. A window written with
``<`` held at the lowest offset of the search, which is -1 ns or the
earliest offset that the moving input can take after its own previous ramp,
so the true window lies at or below that figure. The loads are
1 fF and 300 fF and the corners tt (1.20 V, 25 C), ss (1.08 V, 125 C), fs
(1.08 V, 125 C) and sf at 1.08 V and -40 C or 125 C.

How the sizes were chosen
-------------------------

The feedback PMOS is the only device that lifts N1 after NULL, so it is
sized for recovery first and the set network is then widened until it wins
the fight at sf. The output drivers are fixed. The sweeps vary the set NMOS
(both devices of the stack), the feedback inverter, the loop NOR and the
buffer inverter, and each variant names every swept device, so that a sweep
does not depend on the sizes that its schematic holds. The first round
covers each form, and the second round follows the near misses of the
first.

Each variant is run for the cycle at tt and ss, contention, hold at 5 uA,
the critical charge of every storage node and five window cases that bound
in the first-cut runs: turnaround at tt and fs with 1 fF and at fs with
300 fF, and release at tt and sf -40 C with 1 fF. The size of a form is then
picked as follows. A variant must win the fight, hold 5 uA, and keep its
weakest critical charge at or above the static twin's (13.3 fC, N held high
with Z low and A high). Of those, the one with the shortest cycle (tt plus
ss) among the variants that pass every swept window is taken. Where no
variant passes, the one with the least worst window is taken, so that the
form goes to the full benches with its best chance.

Widening the set stack to 1.48 um (two fingers of 0.74 um) helped every
proposed form. It lets a stronger feedback PMOS recover N1 sooner and still
lose the fight quickly. Note that the delay bench drives the inputs from
ideal sources, so a wider input device costs nothing there. The main table
therefore gives the gate width on each input. It is 2.90 um for the chosen
proposed forms and 2.58 um for the static gate. The same widening takes the
static gate from 261/403 ps to 244/375 ps (tt/ss), so it does not close the
gap between the topologies.

In the tables below, sizes are in um and windows in ps. Contention is the
worst of the three corners, Z at 90% and X at 90%, in ps. Qcrit is the
weakest node at tt with its held state (z0 for Z low, z1 for Z high, and the
input that is high). Every variant held 5 uA at tt, ss and fs.

Paper:

====  ====  ====  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
set   MPF   MNF   Round  Cycle tt  Cycle ss  Contention  Qcrit fC      Turn tt 1f  Turn fs 1f  Turn fs 300f  Rel tt 1f  Rel sf-40 1f
====  ====  ====  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
0.74  0.30  0.30  1      279       430       293         13.6 N1 z0_b  +42         +53         +149          -20        -23
0.74  0.42  0.30  1      295       461       323         16.8 N1 z0_b  +32         +41         +98           -18        -21
0.74  0.60  0.30  1      333       540       502         22 N1 z0_b    +24         +33         +50           -16        -20
1.12  0.74  0.30  1      291       456       312         24.3 N1 z1_b  +13         +29         +27           -16        -18
1.48  0.74  0.30  1      272       419       271         24.8 N1 z1_b  +11         +30         +32           -18        -20
1.48  1.12  0.30  1      298       468       320         25.2 N1 z1_b  -6          +15         -17           -16        -18
1.48  1.12  0.42  1      300       472       325         31.8 N1 z1_b  -6          -4          +3            -16        -18
1.48  1.12  0.74  2      307       482       336         37.9 N1 z0_b  +18         +26         +51           -18        -20
2.24  1.48  0.42  2      287       444       292         33.1 N1 z1_b  -8          +26         -22           -18        -20
2.24  1.48  0.74  2      293       452       302         46.9 Z z1_b   +18         +26         +24           -20        -20
====  ====  ====  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============

Two NORs:

====  ====  ======  ======  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
set   MPF   loop N  loop P  Round  Cycle tt  Cycle ss  Contention  Qcrit fC      Turn tt 1f  Turn fs 1f  Turn fs 300f  Rel tt 1f  Rel sf-40 1f
====  ====  ======  ======  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
0.74  0.42  0.30    0.74    1      323       509       351/300     14.4 X z1_b   +22         +29         -486          +6         +23
0.74  0.42  0.74    0.74    1      342       537       365/334     15.9 X z1_b   +3          +8          -509          +16        +39
1.12  0.74  0.74    1.12    1      337       529       339/301     21.6 X z1_b   -22         -25         -484          +10        +27
1.12  0.74  0.74    1.48    1      345       540       341/288     25.7 N1 z1_b  -17         -16         -484          +4         +16
1.48  1.12  0.74    1.48    1      343       540       355/321     26.8 N1 z1_b  -19         -21         -472          +10        +25
1.48  0.74  0.74    2.24    1      338       521       289/207     27.8 N1 z1_b  -4          +4          -485          -6         -4
1.48  1.12  0.74    2.24    2      359       564       355/306     28.4 N1 z1_b  -11         -7          -472          +2         +10
1.48  0.74  1.12    2.24    2      350       539       294/220     27.3 N1 z1_b  -22         -21         -497          -4         +0
2.24  1.12  1.12    2.24    2      340       522       267/200     28.4 N1 z1_b  -28         -31         -485          -2         +2
====  ====  ======  ======  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============

Inverter from N1:

====  ====  ======  ======  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
set   MPF   loop N  loop P  Round  Cycle tt  Cycle ss  Contention  Qcrit fC      Turn tt 1f  Turn fs 1f  Turn fs 300f  Rel tt 1f  Rel sf-40 1f
====  ====  ======  ======  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
0.74  0.42  0.30    0.74    1      352       558       312/277     14.1 X z1_b   -96         -118        -927          +10        +20
0.74  0.42  0.30    1.12    1      371       587       315/263     17.5 N1 z0_b  -95         -116        -928          +2         +6
0.74  0.30  0.30    1.12    1      383       604       279/219     14.1 N1 z0_b  -102        -124        -951          -4         -2
1.12  0.42  0.30    1.12    1      341       534       240/188     17.8 N1 z0_b  -97         -117        -932          -2         +0
1.12  0.60  0.30    1.48    1      349       550       271/213     21.6 X z0_a   -89         -107        -912          +0         +4
1.48  0.60  0.30    1.48    1      333       520       231/176     21.6 X z0_a   -91         -109        -916          -2         +0
1.48  0.74  0.42    1.48    1      325       507       247/198     25.2 N1 z1_b  -86         -106        -906          +4         +6
1.48  0.60  0.30    2.24    2      367       574       236/171     23.4 X z0_a   -92         -109        -922          -6         -6
1.48  0.74  0.30    2.24    2      362       570       251/187     23.8 X z0_a   -88         -105        -910          -2         -2
====  ====  ======  ======  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============

Buffered NOR:

====  ====  ======  ======  ====  ====  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
set   MPF   loop N  loop P  MNB   MPB   Round  Cycle tt  Cycle ss  Contention  Qcrit fC      Turn tt 1f  Turn fs 1f  Turn fs 300f  Rel tt 1f  Rel sf-40 1f
====  ====  ======  ======  ====  ====  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============
0.74  0.42  0.30    0.74    0.42  0.74  1      412       656       442/302     15.6 N1 z0_b  -67         -82         -869          -109       -133
0.74  0.30  0.42    1.12    0.42  0.74  1      382       599       390/234     12.3 N1 z0_b  -54         -63         -850          -102       -123
1.12  0.30  0.42    1.12    0.42  0.74  1      368       571       359/202     12.6 N1 z0_b  -52         -59         -846          -104       -125
1.48  0.42  0.42    1.12    0.42  0.74  1      369       573       357/200     16.2 N1 z0_b  -59         -70         -857          -105       -125
1.48  0.42  0.42    1.48    0.42  0.74  1      369       573       344/181     16.5 N1 z0_b  -56         -63         -851          -98        -117
1.48  0.30  0.74    1.48    0.74  1.12  1      354       546       339/220     13.9 N1 z0_b  -38         -41         -825          -100       -119
====  ====  ======  ======  ====  ====  =====  ========  ========  ==========  ============  ==========  ==========  ============  =========  ============

Static:

====  =====  ========  ========  ==========  ===========  ==========  ==========  ============  =========  ============
set   Round  Cycle tt  Cycle ss  Contention  Qcrit fC     Turn tt 1f  Turn fs 1f  Turn fs 300f  Rel tt 1f  Rel sf-40 1f
====  =====  ========  ========  ==========  ===========  ==========  ==========  ============  =========  ============
0.74  1      261       403       262         13.3 N z0_a  -27         -33         -244          -23        -29
1.12  1      248       381       229         13.9 N z0_a  -26         -32         -243          -21        -25
1.48  1      244       375       216         14.4 N z0_a  -26         -33         -242          -21        -23
====  =====  ========  ========  ==========  ===========  ==========  ==========  ============  =========  ============

The picks were as follows. No size of the paper form passes every swept
window. The best, with a 1.48 um set stack, a 1.12 um feedback PMOS and a
0.42 um feedback NMOS, misses turnaround at fs with 300 fF by 3 ps, and its
turnaround at fs with 1 fF does not move in one direction with the feedback
NMOS. The two-NOR form passes the swept windows only with a 2.24 um loop NOR
PMOS and a 1.12 um loop NMOS, which make X rise and fall close to Z. The
inverter from N1 passes release only with a loop NOR PMOS of 1.12 um or
more, and the fastest variant that passes takes 1.48 um with a 0.60 um
feedback PMOS. The buffered NOR passes every window at every size, so its
pick is the fastest variant that keeps the static twin's critical charge.

=================  ===========================================================
Form               Chosen sizes (um), every other device as in its schematic
=================  ===========================================================
paper              set NMOS 1.48, feedback PMOS 1.12, feedback NMOS 0.42
two NORs           set NMOS 1.48, feedback PMOS 0.74, loop NOR NMOS 1.12,
                   loop NOR PMOS 2.24
inverter from N1   set NMOS 1.48, feedback PMOS 0.60, loop NOR NMOS 0.30,
                   loop NOR PMOS 1.48
buffered NOR       set NMOS 1.48, feedback PMOS 0.30, loop NOR NMOS 0.74,
                   loop NOR PMOS 1.48, buffer inverter 0.74/1.12
static, 14 and 12  as drawn
=================  ===========================================================

Figures of the chosen sizes
---------------------------

The table gives both windows at both loads and every corner, in ps, the
delays with 10 fF on Z, in ps, the weakest critical charge at tt and the
size of each form. The state of a node is Z low (z0) or high (z1) with A or
B high. The figures come from the third run of the table in Runs.

Two gates are drawn: the static 14-device gate at 11 sites (31.05 um2), and
the inverter from N1 in its chosen sizes at 15 sites (42.34 um2, the SIZE of
fc_th22_1 in ``lef/flightcells.lef`` since the layout of these sizes). Every
other site count is an estimate. It scales the 13 sites of the 14-device
fc_th22_1 as first drawn by the number of gate columns, where a device wider
than the drive-1 finger of its band (NMOS 0.74 um, PMOS 1.12 um) counts one
column a finger, and the static 12-device form scales the static gate's 11
sites in the same way. The estimate gave 17 sites for the chosen inverter
from N1, two more than its drawing, so it runs high where fingers share
their diffusion. The static 12-device form is not drawn, and whether it now
draws with two rows of gate pads was not tried here.

===========================  =======  ========  ================  ============  =========  =========
Figure                       Paper    Two NORs  Inverter from N1  Buffered NOR  Static 14  Static 12
===========================  =======  ========  ================  ============  =========  =========
Turnaround tt 1 fF           -6       -22       -91               -38           -27        -20
Turnaround ss 1 fF           -8       -39       -144              -59           -44        -35
Turnaround fs 1 fF           -4       -21       -109              -41           -33        -25
Turnaround sf -40 C 1 fF     -9       -39       -122              -57           -39        -29
Turnaround sf 125 C 1 fF     -12      -38       -111              -52           -38        -29
Turnaround tt 300 fF         -25      -411      -764              -697          -241       -218
Turnaround ss 300 fF         -25      -676      <-1000            <-1000        -436       -402
Turnaround fs 300 fF         +3       -497      -916              -825          -244       -206
Turnaround sf -40 C 300 fF   -37      -558      <-1000            -977          -451       -418
Turnaround sf 125 C 300 fF   -123     -586      <-1000            <-1000        -398       -365
Release tt 1 fF              -16      -4        -2                -100          -23        -23
Release ss 1 fF              -31      -10       -8                -162          -41        -41
Release fs 1 fF              -27      -10       -8                -135          -35        -35
Release sf -40 C 1 fF        -18      +0        +0                -119          -29        -29
Release sf 125 C 1 fF        -18      +2        -2                -117          -29        -27
Release tt 300 fF            -121     -895      -840              -926          -270       -355
Release ss 300 fF            -215     <-1000    <-1000            <-1000        -441       -561
Release fs 300 fF            -209     <-1000    <-1000            <-1000        -414       -529
Release sf -40 C 300 fF      -141     -939      -871              -975          -305       -377
Release sf 125 C 300 fF      -55      -961      -908              <-1000        -234       -324
DATA tt                      156      141       106               180           123        124
NULL tt                      144      209       227               175           138        127
DATA + NULL tt               300      350       333               354           261        251
DATA ss                      251      222       165               277           191        193
NULL ss                      221      317       356               269           212        196
DATA + NULL ss               472      539       520               546           403        389
Qcrit, weakest node (fC)     31.8     27.3      21.6              13.9          13.3       11.9
Weakest node, state          N1 z1_b  N1 z1_b   X z0_a            N1 z0_b       N z0_a     N z0_b
Devices                      12       16        14                16            14         12
Sites                        15 est.  23 est.   15 drawn          19 est.       11 drawn   10 est.
Area (um2)                   42.34    64.92     42.34             53.63         31.05      28.22
Gate width on an input (um)  2.90     2.90      2.90              2.90          2.58       2.58
===========================  =======  ========  ================  ============  =========  =========

Every form wins the set fight and holds well above 5 uA. Contention is the
worst of sf at -40 C and 125 C and ss, Z at 90% and X at 90%. Recovery is
the time from the node that drives the feedback inverter (Z in the paper
form, X otherwise) falling to N1 rising, at ss with 10 fF. The least hold
current is the least of tt, ss and fs over both storage nodes and the four
held states.

==================  ==============  ==============  =============  ======================
Form                Contention Z    Contention X    Recovery (ps)  Least hold (uA), case
                    (ps)            (ps)
==================  ==============  ==============  =============  ======================
paper               325             -               98             68.1, ss N1 z1_a
two NORs            294             220             134            47.9, ss N1 z1_b
inverter from N1    231             176             102            48.9, ss X z0_a
buffered NOR        339             220             141            27.2, ss N1 z0_b
static, 14          262             -               -              19.9, ss N z0_a
static, 12          267             -               -              19.5, ss N z0_b
==================  ==============  ==============  =============  ======================

The critical charge of each storage node at tt, in fC:

==================  ====  ======  ======  ======  ======
Form                Node  z0_a    z0_b    z1_a    z1_b
==================  ====  ======  ======  ======  ======
paper               N1    39.4    37.2    35.8    31.8
paper               Z     60.3    60.3    49.7    47.8
two NORs            N1    32.5    31.2    30.6    27.3
two NORs            X     80.6    80.6    43.4    42.6
inverter from N1    N1    24.3    23.4    29.5    25.7
inverter from N1    X     21.6    21.6    26.8    26.2
buffered NOR        N1    15.0    13.9    25.2    21.2
buffered NOR        X     52.7    52.7    35.1    33.7
static, 14          N     13.3    14.7    17.5    16.5
static, 14          Z     65.1    65.1    56.9    55.8
static, 12          N     14.7    11.9    17.5    15.0
static, 12          Z     65.1    66.4    55.8    53.7
==================  ====  ======  ======  ======  ======

Choice
------

The rule reads the windows first. Only the inverter from N1 and the buffered
NOR pass both benches at the crossing at every corner and load. The paper
form misses turnaround at fs with 300 fF (+3 ps), because its loop carries
the output load, and the two-NOR form misses release at sf 125 C with 1 fF
(+2 ps). Of the two that pass, the inverter from N1 has the shorter cycle
(333 ps at tt and 520 ps at ss, against 354 and 546 ps), and its weakest
node (X held low, 21.6 fC) is above the static twin's (N held high,
13.3 fC). The study therefore chooses the inverter from N1, which is the
drawn topology with new sizes, so the cell keeps its circuit and needs a new
layout for the wider set stack, loop NOR PMOS and feedback PMOS.

Its release window at sf -40 C with 1 fF is 0 ps. The gate held with the
input falling at Z's crossing and failed 2 ps earlier, so it passes at the
crossing with no margin left. The window is set by the race between the loop
NOR, which must raise X, and the output inverter, which raises Z, and layout
parasitics can move it either way, so the extracted cell must be run through
the same bench. If it fails there, the
buffered NOR is the next form by the rule. It passes with at least 38 ps of
turnaround margin and 100 ps of release margin in the schematic, at a cycle
about 5% longer and an estimated 19 sites.

The chosen sizes are in ``sizing/forms/fc_th22_1_chosen.cdl``, written by
``python3 sizing/forms.py --write inverter``.

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
MNSA      set              N1    A     X1    1.48    0.13
MNSB      set              X1    B     VSS   1.48    0.13
MPRA      reset pull-up    Y0    A     VDD   1.12    0.13
MPRB      reset pull-up    N2    B     Y0    1.12    0.13
MNRA      reset pull-down  N2    A     VSS   0.30    0.13
MNRB      reset pull-down  N2    B     VSS   0.30    0.13
MNL1      loop NOR         X     N1    VSS   0.30    0.13
MNL2      loop NOR         X     N2    VSS   0.30    0.13
MPL1      loop NOR         W     N1    VDD   1.48    0.13
MPL2      loop NOR         X     N2    W     1.48    0.13
MNF       feedback         N1    X     VSS   0.30    0.13
MPF       feedback         N1    X     VDD   0.60    0.13
MNO       output           Z     N1    VSS   0.74    0.13
MPO       output           Z     N1    VDD   1.12    0.13
========  ===============  ====  ====  ====  ======  ======

Against the static gate
-----------------------

No form cycles faster than the static gate. The chosen form takes 333 ps at
tt and 520 ps at ss for DATA plus NULL, against 261 and 403 ps for the drawn
static gate, which is 1.28 and 1.29 times as long. Its DATA delay is shorter
than static (106 against 123 ps at tt), but its NULL delay is 227 against
138 ps, because a NULL passes N2, X, N1 and the output inverter. The fastest
form of all, the paper's, still needs 300 and 472 ps and fails the
turnaround bench. The static gate with the same 1.48 um set stack cycles in
244 and 375 ps. This is a finding of the study and is not met: the
specification expects the proposed gate to cycle faster than the static one,
and none of the four forms does so at any size that was tried.

Extracted confirmation
----------------------

``fc_th22_1`` was redrawn at the chosen sizes, with the set devices and the
loop NOR's PMOS as two 0.74 um fingers each (15 sites, 42.34 um2, against 13
sites before). Its netlist from ``make extract`` was run through the same
window benches (``flightcells.windows.table``, 10 bisection steps) and
through ``sizing/th22.py``'s delay bench, on 2026-12-20.

================  =================  =================  =================
Figure            Schematic          Extracted          Extracted, before
                                                        the resize
================  =================  =================  =================
Turnaround 1 fF   -91 (tt),          -110 (tt),         -116 (tt)
                  -144 (ss)          -179 (ss)
Release 1 fF      -2 (tt), 0 (sf     +7.8 (tt), +9.8    +17.6 (tt), +33.2
                  -40 C)             (ss), +2.0 (fs),   (sf -40 C)
                                     +13.7 (sf -40 C),
                                     +7.8 (sf 125 C)
Release 300 fF    -840 or less       -838 (tt) or less  -840 (tt)
DATA / NULL, tt   106 / 227          120 / 281          157 / 262
DATA / NULL, ss   165 / 356          198 / 452          268 / 420
================  =================  =================  =================

Windows and delays are in ps, 10 fF on Z for the delays. The extracted gate
passes the turnaround bench everywhere, but fails the release bench at 1 fF
at every corner, by less than before the resize. The wiring of X costs most
of the margin: X crosses the whole cell from the feedback inverter at its
left end (2.67 fF, 1.07 fF of it to N1), and with that capacitance taken out
of the extracted netlist the release window at tt and at sf -40 C is -7.8 ps
and the tt cycle falls from 402 to 319 ps. A drawing with the feedback
inverter beside the X drain was therefore the next step.

That drawing keeps 15 sites and the schematic. X is one column from the NMOS
to the PMOS X drain with a short Metal1 run to each feedback gate, and its
wiring falls from 2.67 to 1.29 fF (X to N1 from 1.07 to 0.47 fF), while N1's
grows from 3.30 to 3.56 fF. The same window benches and delay bench on its
extracted netlist (2026-12-20) gave the figures below, in ps.

=============  ==================  ==================
Corner         Release 1 fF        Turnaround 1 fF
=============  ==================  ==================
tt             -5.9 (was +7.8)     -102.7 (was -110.2)
ss             -13.7 (was +9.8)    -167.7 (was -179.4)
fs             -13.7 (was +2.0)    -125.9 (was -134.9)
sf -40 C       -3.9 (was +13.7)    -137.6 (was -144.7)
sf 125 C       -7.8 (was +7.8)     -125.0 (was -133.1)
=============  ==================  ==================

At 300 fF both windows stay below -780 ps. The DATA and NULL delays with
10 fF are 117 / 251 ps at tt and 190 / 401 ps at ss (cycle 368 and 590 ps,
against 402 and 651 ps before). Every window passes, so the buffered NOR was
not needed. The tightest is the release window at sf -40 C, which the 2 ps
bisection places between -3.9 and -5.9 ps, a thin margin.
