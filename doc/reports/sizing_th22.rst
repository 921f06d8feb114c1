TH22 sizing
===========

This report gives the first sizing of both gates. The proposed gate was resized
afterwards by the output-form study (doc/reports/output_forms.rst): its set
stack and loop NOR PMOS are now 1.48 um and its feedback PMOS 0.60 um, so the
proposed gate's figures below are those of the earlier sizes, and a rerun of
the sweeps now starts from the new ones. The static gate is unchanged.

Both TH22 gates were sized by ngspice sweeps of their schematic netlists with
the kit's sg13_lv_nmos and sg13_lv_pmos models. Junction areas and perimeters
follow the kit's schematic form (AD = W x 0.34 um). Every figure in this report
comes from a schematic netlist without layout parasitics. The output drivers
are fixed at the kit's drive-1 sizes, and everything else was swept.

The figures come from one run of ``python3 sizing/th22.py`` on 2026-12-19
(ngspice 45, one thread a run, four runs at a time, about 20 minutes on 8
cores). The script prints its tables and writes them to
``build/sizing/th22_results.txt``. Since then the script builds its netlists
from the schematics in ``cdl/`` and overrides only the swept devices. Its run
with ``--skip-sweeps`` of the same day gave every figure of the chosen sizes
below again, unchanged, so the device names here are those of the
schematics.

Circuits
--------

The proposed gate keeps the paper's loop and moves the output out of it. The
set network pulls N1 low, and the reset network makes N2 the NOR of the
inputs. A NOR of N1 and N2 drives X, and X drives the feedback inverter back
onto N1. Z is an inverter of N1. The loop therefore carries only its own gate
loads, and Z can only fall after N1 has crossed the output inverter's
threshold, so the loop is already recovering when Z falls, at any load. The
storage nodes are N1 and X. The gate has 14 devices, each a single finger.

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
MNSA      set              N1    A     X1    0.74    0.13
MNSB      set              X1    B     VSS   0.74    0.13
MPRA      reset pull-up    Y0    A     VDD   1.12    0.13
MPRB      reset pull-up    N2    B     Y0    1.12    0.13
MNRA      reset pull-down  N2    A     VSS   0.30    0.13
MNRB      reset pull-down  N2    B     VSS   0.30    0.13
MNL1      loop NOR         X     N1    VSS   0.30    0.13
MNL2      loop NOR         X     N2    VSS   0.30    0.13
MPL1      loop NOR         W     N1    VDD   0.74    0.13
MPL2      loop NOR         X     N2    W     0.74    0.13
MPF       feedback         N1    X     VDD   0.42    0.13
MNF       feedback         N1    X     VSS   0.30    0.13
MNO       output           Z     N1    VSS   0.74    0.13
MPO       output           Z     N1    VDD   1.12    0.13
========  ===============  ====  ====  ====  ======  ======

The static gate keeps N with its set and reset stacks and with two hold
networks gated by Z, and an inverter drives Z. The layout draws each hold
network as one series pair per input, because a hold node shared by three
devices cannot be wired in the template. That 14-transistor form is the one
that is built. The storage nodes are N and Z. Its sizes are unchanged.

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
MNSA      set              N     A     X1    0.74    0.13
MNSB      set              X1    B     VSS   0.74    0.13
MPRA      reset            N     A     Y0    1.12    0.13
MPRB      reset            Y0    B     VDD   1.12    0.13
MNHA      hold1            N     A     H1A   0.30    0.13
MNHZA     hold1            H1A   Z     VSS   0.30    0.13
MNHB      hold1            N     B     H1B   0.30    0.13
MNHZB     hold1            H1B   Z     VSS   0.30    0.13
MPHA      hold0            N     A     H0A   0.42    0.13
MPHZA     hold0            H0A   Z     VDD   0.42    0.13
MPHB      hold0            N     B     H0B   0.42    0.13
MPHZB     hold0            H0B   Z     VDD   0.42    0.13
MNO       output           Z     N     VSS   0.74    0.13
MPO       output           Z     N     VDD   1.12    0.13
========  ===============  ====  ====  ====  ======  ======

The 12-transistor form (``sizing/fcs_th22_12.cdl``) shares one Z-gated device
in each hold network (MNHZ from H1 to VSS, MPHZ from N to H0, and the reset
stack with A at VDD). It was
measured with the same widths so that the cost of the drawn form is on record.
Both gates use four widths (0.30, 0.42, 0.74 and 1.12 um), and every device is
at minimum length.

Benches
-------

Inputs are ideal sources with 50 ps ramps. Z carries 1 fF, 10 fF or 300 fF,
the smallest, a middle and the largest load of the Liberty grid. The corners
are tt (1.20 V, 25 C), ss (1.08 V, 125 C), sf at 1.08 V and -40 C or 125 C,
and fs at 1.08 V and 125 C.

===========  ==========================================================  ==========================
Bench        Stimulus and figure                                         Limit
===========  ==========================================================  ==========================
recovery     DATA, then both inputs fall. Time from X falling through    recorded
             VDD/2 to N1 rising through VDD/2, and from N1 to Z falling
             through VDD/2.
turnaround   As recovery, then A alone, and in a second run B alone,     Z stays below 10% of
             rises again with its 50% point at Z's 50% fall.             VDD with no rebound
earliest     The earliest arrival of that input, relative to Z's 50%     recorded
             fall, that still passes turnaround (9-step bisection).
contention   NULL, one input rises, the other 1 ns later, in both        Z reaches 90% of VDD and
             orders. Time from the last input at 50% to Z at 90% and     X 50% within 1 ns
             to X at 50%.
hold         Held state reached through an input sequence, then a DC     at least 5 uA at tt, ss,
             current ramped into a low node or out of a high node.       fs
             Log bisection from 0.1 uA to 3 mA in 10 steps.
delay        Both inputs rise together, or fall together, at tt and ss   recorded
             with 10 fF. Time from the inputs at 50% to Z at 50%.
===========  ==========================================================  ==========================

A rebound is a rise of Z by more than 1% of VDD above its lowest value so far.
The four held states are Z low and Z high, each with A or B alone high. A
measurement that ngspice cannot make, or a waveform that never crosses its
level, is reported as a failure.

How the sizes were chosen
-------------------------

Each sweep holds the other devices at their chosen sizes. Recovery is at
10 fF and ss. Earliest is in ps at 1 fF, the load at which Z falls soonest
after N1, and a negative value is margin before Z's fall. A value written
"<" passed at the earliest arrival the bench can make, just after the input's
own fall. Contention is given as Z at 90% and X at 50%, in ps.

The feedback PMOS is the only device that lifts N1 after NULL, so it is sized
for recovery first and then limited by the set fight at sf.

========  ===========  ========  ===========  ==========  ==========  ===========
MPF (um)  X to N1 ss   Earliest  Earliest     Contention  Contention  Hold N1
                       ss        fs 125 C     sf -40 C    sf 125 C    high ss
========  ===========  ========  ===========  ==========  ==========  ===========
0.30      127 ps       -175      -133         239/176     229/157     27.0 uA
0.42      100 ps       -157      -122         304/240     270/197     37.6 uA
0.50      90 ps        -147      -115         385/322     313/239     44.6 uA
0.60      81 ps        -138      -108         656/592     410/335     53.5 uA
0.74      73 ps        -128      -100         fails       1644/1568   66.1 uA
========  ===========  ========  ===========  ==========  ==========  ===========

At 0.74 um the set network never wins at sf and -40 C (Z does not reach 90%),
and at 0.60 um it needs 656 ps, which leaves little room for the layout. We
took 0.42 um, the static gate's keeper width, which keeps the fight within a
third of its limit. A 0.50 um device would recover 10 ps sooner but add a
fifth width. Every width passes turnaround with at least 100 ps of margin,
because Z waits for N1 in any case. MNF at 0.30, 0.42 and 0.74 um gives 100, 104 and 113 ps of
recovery at ss and 48.9, 68.8 and 128.4 uA of hold on N1 low at ss. We took
0.30 um.

The loop NOR PMOS stack holds X high, and its width sets the hold current and
the critical charge of X in that state. The NMOS pair pulls X low after NULL
and loads N1 and N2.

==========  ===========  ========  ========  ===========  ==========  ========  ========  ===========
LN/LP (um)  X to N1 ss   Earliest  Earliest  Earliest     Contention  Hold X    Hold X    Qcrit X
                         tt        ss        fs 125 C     sf -40 C    high ss   low ss    high tt
==========  ===========  ========  ========  ===========  ==========  ========  ========  ===========
0.30/0.30   89 ps        <-82      -155      -124         327/296     14.3 uA   48.4 uA   7.2 fC
0.30/0.42   92 ps        <-88      -156      -123         316/270     19.9 uA   48.4 uA   9.1 fC
0.30/0.74   100 ps       -99       -157      -122         304/240     35.0 uA   48.4 uA   14.4 fC
0.42/0.30   90 ps        <-83      -157      <-125        330/304     14.3 uA   68.1 uA   7.5 fC
0.42/0.42   93 ps        <-88      -158      -126         318/276     19.9 uA   68.1 uA   9.4 fC
0.42/0.74   100 ps       -100      -161      -125         306/245     35.0 uA   68.1 uA   14.7 fC
0.74/0.30   96 ps        <-88      -163      -131         342/333     14.3 uA   125.9 uA  8.2 fC
0.74/0.42   99 ps        <-93      -165      -132         330/299     19.9 uA   125.9 uA  10.2 fC
0.74/0.74   106 ps       <-105     -167      -132         317/261     35.0 uA   127.1 uA  15.9 fC
==========  ===========  ========  ========  ===========  ==========  ========  ========  ===========

Every pair passes turnaround with more than 80 ps of margin. We took a
0.74 um PMOS stack, which doubles the critical charge of X high over 0.30 um
and gives 35 uA of hold at ss, and a 0.30 um NMOS pair, the lightest load on
N1 and N2, which also gives the fastest recovery with that PMOS.

The reset NMOS at 0.30, 0.42 and 0.74 um passes turnaround at tt, ss and fs
with 1 fF, with earliest at fs of -122, -118 and -111 ps, and the NULL delay
(both inputs falling) at ss of 327, 332 and 344 ps. We kept 0.30 um at
minimum length. Set NMOS of 0.60 um take 465 ps at sf and -40 C against
304 ps at 0.74 um, so they stay at 0.74 um.

In the static gate the hold networks are the complements of the set and reset
stacks, so the keeper was swept for hold current alone. The least current on
N at ss is 14.4 uA high and 27.2 uA low at 0.30/0.30 um, 19.9 and 27.2 uA at
0.42/0.30 um, and 19.9 and 38.4 uA at 0.42/0.42 um. The sizes stay at 0.42 um
for hold0 and 0.30 um for hold1.

Figures with the chosen sizes
-----------------------------

Each hold column gives the least current over the four held states with
1 fF on Z. The same runs with 10 fF and 300 fF give the same or higher
currents.
Contention is the time to Z at 90% and, for the proposed gate, to X at 50%.
No turnaround run of either gate showed a rebound of Z, and every turnaround
figure passes.

Proposed gate:

======  ======  ===========  ===========  ====================  ==================  =======  =======
Corner  Load    X to N1      N1 to Z      Earliest              Contention (ps)     Hold N1  Hold X
        (fF)    (ps)         (ps)         (ps)                  Z 90% / X 50%       (uA)     (uA)
======  ======  ===========  ===========  ====================  ==================  =======  =======
tt      1       63           36           -99                   129 / 140           65.4     60.4
tt      10      64           67           -131                  193 / 134
tt      300     64           710          -773                  2049 fails / 133
ss      1       100          58           -157                  213 / 232           37.6     35.0
ss      10      100          109          -210                  312 / 222
ss      300     101          1176         -1275                 3166 fails / 219
sf -40  1       71           51           -128                  240 / 254           57.4     51.9
sf -40  10      71           90           -168                  304 / 240
sf -40  300     72           983          -1062                 2180 fails / 236
sf 125  1       72           46           -119                  200 / 205           50.4     48.4
sf 125  10      72           88           -164                  270 / 197
sf 125  300     72           1038         -1113                 2274 fails / 194
fs 125  1       88           41           -122                  155 / 170           42.4     39.9
fs 125  10      88           82           -164                  243 / 164
fs 125  300     88           847          -929                  2792 fails / 162
======  ======  ===========  ===========  ====================  ==================  =======  =======

The X to N1 time does not move with the load, so the loop never waits for Z.
N1 always crosses VDD/2 before Z does. The tightest turnaround case is fs at
125 C with 1 fF, where the returning input may arrive up to 122 ps before Z's
50% fall (99 ps at tt). Layout parasitics will slow the loop and shrink this
margin, and the extracted netlist must be run through the same bench.

Static gate, drawn 14-transistor form and 12-transistor form:

======  ======  ============  ===================  ============  =============
Corner  Load    Earliest      Contention           Hold N        Hold Z
        (fF)    14 / 12 (ps)  14 / 12 (ps)         14 / 12 (uA)  14 / 12 (uA)
======  ======  ============  ===================  ============  =============
tt      1       -23 / -16     111 / 112            35.0 / 34.0   173.7 / 172.0
tt      10      -43 / -35     171 / 173
tt      300     -241 / -214   2028 / 2032 fails
ss      1       -42 / -32     169 / 172            19.9 / 19.5   100.9 / 99.8
ss      10      -72 / -61     262 / 267
ss      300     -431 / -400   3120 / 3127 fails
sf -40  1       -36 / -25     139 / 142            29.8 / 29.2   153.9 / 152.4
sf -40  10      -62 / -53     201 / 206
sf -40  300     -448 / -414   2082 / 2088 fails
sf 125  1       -36 / -26     141 / 145            27.8 / 27.0   133.7 / 133.7
sf 125  10      -62 / -54     208 / 215
sf 125  300     -396 / -359   2218 / 2226 fails
fs 125  1       -29 / -21     141 / 141            22.7 / 22.3   113.8 / 112.7
fs 125  10      -52 / -41     224 / 226
fs 125  300     -243 / -204   2775 / 2779 fails
======  ======  ============  ===================  ============  =============

With 300 fF on Z the contention figure fails in all three circuits at every
corner. Z takes 2.0 to 3.2 ns to reach 90%, which is the drive-1 output
charging 300 fF and not the set fight. In the proposed gate X still crosses
50% within 240 ps, so the set network wins the fight well within the limit.
Every other figure of both gates meets its limit at every corner and load.

The delay from the inputs at 50% to Z at 50% with 10 fF is as follows.

=====================  ==========  ==========  ==========  ==========
Gate                   Rise tt     Fall tt     Rise ss     Fall ss
=====================  ==========  ==========  ==========  ==========
proposed               143 ps      209 ps      231 ps      327 ps
static 14              123 ps      138 ps      191 ps      212 ps
static 12              124 ps      127 ps      193 ps      196 ps
=====================  ==========  ==========  ==========  ==========

A NULL passes N2, X, N1 and the output inverter in the proposed gate, so its
fall delay is the longest. That is the cost of ordering Z after the loop.

Drift time and step_ns
----------------------

The cut is a patch from ``sizing/keeper_cut``, applied to a copy of the
schematic in the run folder, in the form of the planted faults. In the proposed gate the feedback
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

==========  ====  ====================  ======  ======  ============  ========
Gate        Node  State                 C (fF)  I (pA)  0.5 V drift   step_ns
==========  ====  ====================  ======  ======  ============  ========
proposed    N1    Z low, B high         4.37    123     17.8 us       178000
proposed    X     Z low, A or B high    2.36    379     3.1 us
static 14   N     Z high, B high        6.56    869     3.8 us        44000
static 14   Z     Z low, A or B high    3.75    436     4.3 us
static 12   N     Z high, B high        6.48    597     5.4 us        55000
static 12   Z     Z low, A or B high    2.78    436     3.2 us
==========  ====  ====================  ======  ======  ============  ========

N1 held low drifts far more slowly (about 250 us), because no pull-up is left
on it once the feedback inverter is cut. That state does not set the step,
because the held-high state already shows the fault.

Critical charge
---------------

The pulse is an ngspice EXP current source of I0 (exp(-t/100 ps) -
exp(-t/10 ps)), so the charge is I0 x 90 ps. It is injected into a low node
or drawn from a high node at tt with 10 fF on Z, and the charge is found by a
9-step log bisection between 0.01 fC and 200 fC. The figure is recorded and
has no limit.

=========  ====  ========  ========  ========  ========
Gate       Node  Z low, A  Z low, B  Z high,   Z high,
                 high      high      A high    B high
=========  ====  ========  ========  ========  ========
proposed   N1    18.2 fC   17.5 fC   24.3 fC   22.5 fC
proposed   X     19.3 fC   19.3 fC   14.4 fC   14.1 fC
static 14  N     13.3 fC   14.7 fC   17.5 fC   16.5 fC
static 14  Z     65.1 fC   65.1 fC   56.9 fC   55.8 fC
static 12  N     14.7 fC   11.9 fC   17.5 fC   15.0 fC
static 12  Z     65.1 fC   66.4 fC   55.8 fC   53.7 fC
=========  ====  ========  ========  ========  ========

The weakest node of the proposed gate is X held high, at 14.1 fC, and of the
drawn static gate N held high (Z low), at 13.3 fC. Z of the static gate is strong
because it carries the 10 fF load, which X in the proposed gate does not.
