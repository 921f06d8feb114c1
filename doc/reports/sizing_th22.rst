TH22 sizing
===========

Both TH22 gates were sized by ngspice sweeps of their schematic netlists with
the kit's sg13_lv_nmos and sg13_lv_pmos models. Junction areas and perimeters
follow the kit's schematic form (AD = W x 0.34 um). Every figure in this report
comes from a schematic netlist without layout parasitics, so each one will
move once the extracted netlists exist. The output drivers are fixed at the
kit's drive-1 sizes, and everything else was swept.

The figures come from one run of ``python3 sizing/th22.py`` on 2026-12-19
(ngspice 45, one thread a run, four runs at a time, about 14 minutes on 8
cores), after the static gate's series order was set to the drawn one. The
script prints its tables and writes them to ``build/sizing/th22_results.txt``.

Circuits
--------

In the proposed gate the set network pulls N1 low, and the reset network makes
N2 the NOR of the inputs. The output NOR of N1 and N2 drives Z. A second, small
NOR of N1 and N2 drives X, which has the same logic value as Z, and X drives the
feedback inverter back onto N1. The loop N1, X, N1 therefore carries only its
own gate loads and never waits for the load on Z. The storage nodes are N1 and
X. Every device is a single finger, and the output pull-up is two parallel
stacks of two PMOS with separate middle nodes (y1, y2).

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
SA        set              N1    A     s1    0.74    0.13
SB        set              s1    B     VSS   0.74    0.13
RPA       reset pull-up    r     A     VDD   1.12    0.13
RPB       reset pull-up    N2    B     r     1.12    0.13
RNA       reset pull-down  N2    A     VSS   0.30    0.13
RNB       reset pull-down  N2    B     VSS   0.30    0.13
ON1       output NOR       Z     N1    VSS   0.74    0.13
ON2       output NOR       Z     N2    VSS   0.74    0.13
OP1       output NOR       y1    N1    VDD   1.12    0.13
OP2       output NOR       Z     N2    y1    1.12    0.13
OP3       output NOR       y2    N1    VDD   1.12    0.13
OP4       output NOR       Z     N2    y2    1.12    0.13
LN1       loop NOR         X     N1    VSS   0.74    0.13
LN2       loop NOR         X     N2    VSS   0.74    0.13
LP1       loop NOR         w     N1    VDD   0.42    0.13
LP2       loop NOR         X     N2    w     0.42    0.13
FP        feedback         N1    X     VDD   0.42    0.13
FN        feedback         N1    X     VSS   0.30    0.13
========  ===============  ====  ====  ====  ======  ======

The static gate keeps N with its set and reset stacks and with two hold
networks gated by Z, and an inverter drives Z. The layout draws each hold
network as one series pair per input, because a hold node shared by three
devices cannot be wired in the template. That 14-transistor form is the one
that is built. The storage nodes are N and Z.

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
SA        set              N     A     s1    0.74    0.13
SB        set              s1    B     VSS   0.74    0.13
RA        reset            N     A     r     1.12    0.13
RB        reset            r     B     VDD   1.12    0.13
HNA       hold1            N     A     h1a   0.30    0.13
HNZA      hold1            h1a   Z     VSS   0.30    0.13
HNB       hold1            N     B     h1b   0.30    0.13
HNZB      hold1            h1b   Z     VSS   0.30    0.13
HPA       hold0            N     A     h0a   0.42    0.13
HPZA      hold0            h0a   Z     VDD   0.42    0.13
HPB       hold0            N     B     h0b   0.42    0.13
HPZB      hold0            h0b   Z     VDD   0.42    0.13
ON        output           Z     N     VSS   0.74    0.13
OP        output           Z     N     VDD   1.12    0.13
========  ===============  ====  ====  ====  ======  ======

The series order is the one drawn: the input device of each hold pair sits at
N and the Z-gated device at the rail, and the reset stack has B at VDD. The
12-transistor form shares one Z-gated device in each hold network (HNZ from
h1 to VSS, HPZ from N to h0, with HNA and HNB meeting at h1 and HPA and HPB at
h0, and the reset stack with A at VDD). It was measured with the same widths
so that the cost of the drawn form is on record.

Both gates use four widths (0.30, 0.42, 0.74 and 1.12 um), every device is at
minimum length, and no device is narrower than 0.30 um.

Benches
-------

Inputs are ideal sources with 50 ps ramps, and Z carries 10 fF unless stated.
The corners are tt (1.20 V, 25 C), ss (1.08 V, 125 C), sf at 1.08 V and -40 C
or 125 C, and fs at 1.08 V and 125 C.

==============  ==========================================================  ==========================
Bench           Stimulus and figure                                         Limit
==============  ==========================================================  ==========================
recovery        DATA, then both inputs fall. Time from Z falling through    recorded
                VDD/2 to N1 rising through VDD/2, and from X falling to N1
                rising.
turnaround      As recovery, then A alone, and in a second run B alone,     Z stays below 10% of
                rises again with its 50% point at Z's 50% fall. Run with    VDD with no rebound
                10 fF and with 300 fF on Z.
earliest        The earliest arrival of that input, relative to Z's 50%     recorded
                fall, that still passes turnaround (9-step bisection).
contention      NULL, one input rises, the other 1 ns later, in both        Z reaches 90% of VDD
                orders. Time from the last input at 50% to Z at 90%.        within 1 ns
hold            Held state reached through an input sequence, then a DC     at least 5 uA at tt, ss,
                current ramped into a low node or out of a high node.       fs
                Log bisection from 0.1 uA to 3 mA in 10 steps.
==============  ==========================================================  ==========================

A rebound is a rise of Z by more than 1% of VDD above its lowest value so far.
The four held states are Z low and Z high, each with A or B alone high. A
measurement that ngspice cannot make, or a waveform that never crosses its
level, is reported as a failure.

How the sizes were chosen
-------------------------

The loop NOR sets how fast X falls after NULL and how fast it would rise again
if N2 fell too early. The sweep below holds FP at 0.42 um, FN at 0.30 um and the
reset NMOS at 0.30/0.13 um. Earliest is in ps at 10 fF, and a negative value is
margin before Z's fall.

==========  ===========  ========  ========  ===========  ==============  ===========
LN/LP (um)  X to N1 ss   Earliest  Earliest  Earliest     Contention      Hold X high
                         tt        ss        fs 125 C     sf -40 C        ss
==========  ===========  ========  ========  ===========  ==============  ===========
0.30/0.30   123 ps       -5        -5        7            369 ps          14.3 uA
0.30/0.42   127 ps       -1        -2        13           360 ps          19.9 uA
0.30/0.74   135 ps       8         13        17           351 ps          35.0 uA
0.42/0.30   123 ps       -11       -18       -2           370 ps          14.3 uA
0.42/0.42   126 ps       -8        -14       2            362 ps          19.9 uA
0.42/0.74   134 ps       -1        -4        14           353 ps          35.0 uA
0.74/0.30   128 ps       -20       -33       -13          380 ps          14.3 uA
0.74/0.42   131 ps       -18       -30       -12          371 ps          19.9 uA
0.74/0.74   139 ps       -12       -23       -4           362 ps          35.0 uA
==========  ===========  ========  ========  ===========  ==============  ===========

A positive earliest value means the bench itself fails. The bench times the
returning input from Z's fall, so X must fall about as early as Z for FP to
lift N1 before N2 drops. A 0.74 um loop NMOS gives the most margin at every
corner, while narrower ones fail at fs or pass by 2 ps. A wider loop PMOS
lifts X faster when N2 falls early and costs margin. We took 0.42 um over
0.30 um for the higher hold current of X high at the same margin.

==========  ===========  ========  ===========  ==========  ==========  ===========
FP (um)     X to N1 ss   Earliest  Earliest     Contention  Contention  Hold N1
                         ss        fs 125 C     sf -40 C    sf 125 C    high ss
==========  ===========  ========  ===========  ==========  ==========  ===========
0.30        175 ps       15        19           294 ps      281 ps      28.9 uA
0.42        131 ps       -30       -12          371 ps      334 ps      40.3 uA
0.50        114 ps       -46       -26          471 ps      400 ps      47.9 uA
0.60        99 ps        -56       -36          933 ps      630 ps      57.4 uA
==========  ===========  ========  ===========  ==========  ==========  ===========

FP at 0.30 um fails turnaround, and at 0.60 um the fight at sf and -40 C comes
within 7% of its limit. We kept 0.42 um, the static gate's keeper width. A
0.50 um device would add 14 ps of margin at fs but also a fifth width. FN at
0.15, 0.30 and 0.42 um gives -18, -12 and -7 ps at fs and 34.7, 46.0 and
64.8 uA of hold on N1 low at ss. We took 0.30 um, which avoids the wider
contacted diffusion of a narrow device. Set NMOS of 0.60 um take 592 ps at sf
and -40 C against 371 ps at 0.74 um, so they stay at 0.74 um.

The reset NMOS was tried at minimum length first.

===========  ==========  ==========  ==========  ===========  ============  ============
RNA, RNB     Turnaround  Turnaround  Turnaround  Earliest     Both inputs   Both inputs
(W/L, um)    tt          ss          fs 125 C    fs 125 C     to Z, tt      to Z, ss
===========  ==========  ==========  ==========  ===========  ============  ============
0.15/0.13    pass        pass        pass        -20 ps       169 ps        276 ps
0.30/0.13    pass        pass        pass        -12 ps       166 ps        272 ps
0.42/0.13    pass        pass        fails 233   1 ps         165 ps        268 ps
0.74/0.13    fails 266   fails 282   fails 315   21 ps        163 ps        266 ps
0.30/0.20    pass        pass        pass        -16 ps       167 ps        274 ps
===========  ==========  ==========  ==========  ===========  ============  ============

The failing entries give the peak of Z's rebound in mV. A minimum-length
reset NMOS of 0.30 um passes every turnaround figure, so no longer device is
kept. The 0.50 um length of the previous circuit is no longer needed, because
the loop no longer waits for Z.

In the static gate the hold networks are the complements of the set and reset
stacks, so the keeper never fights them and was swept for hold current alone.
The table gives the least current on N in the 14-transistor form at ss.

===============  ========  ========
Keeper P/N (um)  N high    N low
===============  ========  ========
0.15/0.15        10.0 uA   21.8 uA
0.30/0.30        14.4 uA   27.2 uA
0.42/0.30        19.9 uA   27.2 uA
0.42/0.42        19.9 uA   38.4 uA
===============  ========  ========

We took 0.42 um for hold0 and 0.30 um for hold1, the widths of the proposed
gate's FP and FN, so the two keepers are compared on equal terms.

Figures with the chosen sizes
-----------------------------

Each hold column gives the least current over the four held states. Earliest
is the turnaround margin at 10 fF, and a negative value means the input may
arrive that much before Z's 50% fall.

Proposed gate, 10 fF on Z:

======  ==========  ==========  ==========  ========  ==========  =======  =======
Corner  Z to N1     X to N1     Turnaround  Earliest  Contention  Hold N1  Hold X
======  ==========  ==========  ==========  ========  ==========  =======  =======
tt      35 ps       85 ps       pass        -18 ps    235 ps      70.2 uA  35.0 uA
ss      52 ps       131 ps      pass        -30 ps    380 ps      40.3 uA  19.9 uA
sf -40  29 ps       91 ps       pass        -40 ps    371 ps      59.8 uA  29.8 uA
sf 125  27 ps       92 ps       pass        -38 ps    334 ps      51.4 uA  28.1 uA
fs 125  54 ps       118 ps      pass        -12 ps    297 ps      46.0 uA  22.7 uA
======  ==========  ==========  ==========  ========  ==========  =======  =======

Static gate, 10 fF on Z, drawn 14-transistor form and 12-transistor form:

======  ==========  ==========  ==========  ==========  ============  =============
Corner  Turnaround  Earliest    Contention  Contention  Hold N        Hold Z
        14 and 12   14 / 12     14          12          14 / 12       14 / 12
======  ==========  ==========  ==========  ==========  ============  =============
tt      pass        -43 / -35   171 ps      173 ps      35.0 / 34.0   173.7 / 172.0
ss      pass        -72 / -61   262 ps      267 ps      19.9 / 19.5   101.9 / 100.9
sf -40  pass        -62 / -53   201 ps      206 ps      29.8 / 29.2   153.9 / 152.4
sf 125  pass        -62 / -54   208 ps      215 ps      27.8 / 27.0   135.0 / 133.7
fs 125  pass        -52 / -41   224 ps      226 ps      22.7 / 22.3   113.8 / 113.8
======  ==========  ==========  ==========  ==========  ============  =============

Earliest is in ps and hold in uA. The two forms differ by at most 7 ps in
contention and 11 ps in turnaround margin, and their hold currents agree
within 3%, because in a held state only one series pair conducts in either
form. No turnaround run showed a rebound of Z, and every figure of both gates
meets its limit at every corner.

Turnaround at 300 fF
--------------------

With the feedback inverter driven by the loaded Z, the previous circuit
latched a false DATA at 300 fF at tt, ss and fs. With the loop NOR, N1 now
recovers from X well before the loaded Z falls, and the bench passes at every
corner in both gates.

======  ===========  ========  ==========  ===============  ===============
Corner  Proposed     Proposed  Proposed    Static 14        Static 12
        Z to N1      X to N1   earliest    earliest         earliest
======  ===========  ========  ==========  ===============  ===============
tt      -334 ps      79 ps     -414 ps     -241 ps          -214 ps
ss      -553 ps      122 ps    -679 ps     -431 ps          -400 ps
sf -40  -468 ps      85 ps     -559 ps     -448 ps          -414 ps
sf 125  -496 ps      86 ps     -589 ps     -396 ps          -359 ps
fs 125  -395 ps      109 ps    -504 ps     -243 ps          -204 ps
======  ===========  ========  ==========  ===============  ===============

A negative Z to N1 time means that N1 crosses VDD/2 before Z does. The X to
N1 time is within 10 ps of its value at 10 fF, so the output load no longer
enters the loop. No run showed a rebound of Z, and Z settled at 0 V.

Drift time and step_ns
----------------------

The cut follows the planted faults. In the proposed gate the feedback
inverter's output is disconnected from N1, and in the static gate the gates
of the Z-gated hold devices are tied to VDD (PMOS) and VSS (NMOS). The node is
held at its level by a DC source at ss (1.08 V, 125 C). The leakage is that
source's current at the operating point, and the capacitance is the imaginary
part of its AC current at 100 MHz over 2 pi f. X and Z keep their drivers
after the cut, so for them we give the current of the driver's off half and
the node's capacitance without the load on Z, which is how the node would
drift if the driver's on half were lost.

Each node's drift is its shortest over the four held states, because that
state is the first to show a cut keeper. step_ns is ten times the longest of
these, rounded up to 1 us.

==========  ====  ====================  ======  ======  ============
Gate        Node  State                 C (fF)  I (pA)  0.5 V drift
==========  ====  ====================  ======  ======  ============
proposed    N1    Z low, B high         5.80    126     23.1 us
proposed    X     Z high, A or B high   3.06    235     6.5 us
static 14   N     Z high, B high        6.56    869     3.8 us
static 14   Z     Z low, A or B high    3.75    436     4.3 us
static 12   N     Z high, B high        6.48    597     5.4 us
static 12   Z     Z low, A or B high    2.78    436     3.2 us
==========  ====  ====================  ======  ======  ============

The proposed gate needs ``step_ns`` of at least 231000 and the drawn static
gate at least 44000 (55000 for the 12-transistor form). N1 held low drifts
far more slowly (about 250 us), because little leakage reaches it once the
feedback inverter is cut. That state does not lengthen the step,
because the held-high state already shows the fault.
