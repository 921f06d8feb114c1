TH22 sizing
===========

Both TH22 gates were sized by ngspice sweeps of their schematic netlists with
the kit's sg13_lv_nmos and sg13_lv_pmos models. Junction areas and perimeters
follow the kit's schematic form (AD = W x 0.34 um). No layout parasitics are
included, so every figure here is a schematic figure and will move once the
extracted netlists exist. The output drivers were fixed at the kit's drive-1
sizes (NMOS 0.74 um, PMOS 1.12 um), and everything else was swept.

The figures come from one run of ``python3 sizing/th22.py`` on 2026-12-19
(ngspice 45, one thread a run, four runs at a time, about 4 minutes). The
script prints its tables and writes them to ``build/sizing/th22_results.txt``.

Chosen sizes
------------

Every device is a single finger (ng = 1). The proposed gate's NOR pull-up is
two parallel stacks of two PMOS, with separate middle nodes y1 and y2.

Proposed topology (12 logical devices, 14 in the netlist because of the split
pull-up):

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
XSA       set              N1    A     x     0.74    0.13
XSB       set              x     B     VSS   0.74    0.13
XRPA      reset pull-up    r     A     VDD   1.12    0.13
XRPB      reset pull-up    N2    B     r     1.12    0.13
XRNA      reset pull-down  N2    A     VSS   0.15    0.50
XRNB      reset pull-down  N2    B     VSS   0.15    0.50
XON1      NOR              Z     N1    VSS   0.74    0.13
XON2      NOR              Z     N2    VSS   0.74    0.13
XOP1      NOR              y1    N1    VDD   1.12    0.13
XOP2      NOR              Z     N2    y1    1.12    0.13
XOP3      NOR              y2    N1    VDD   1.12    0.13
XOP4      NOR              Z     N2    y2    1.12    0.13
XFP       feedback         N1    Z     VDD   0.42    0.13
XFN       feedback         N1    Z     VSS   0.15    0.13
========  ===============  ====  ====  ====  ======  ======

Static topology:

========  ===============  ====  ====  ====  ======  ======
Device    Part             D     G     S     W (um)  L (um)
========  ===============  ====  ====  ====  ======  ======
XSA       set              N     A     x     0.74    0.13
XSB       set              x     B     VSS   0.74    0.13
XRA       reset            r     A     VDD   1.12    0.13
XRB       reset            N     B     r     1.12    0.13
XHPA      hold0            h0    A     VDD   0.42    0.13
XHPB      hold0            h0    B     VDD   0.42    0.13
XHPZ      hold0            N     Z     h0    0.42    0.13
XHNA      hold1            N     A     h1    0.15    0.13
XHNB      hold1            N     B     h1    0.15    0.13
XHNZ      hold1            h1    Z     VSS   0.15    0.13
XON       output           Z     N     VSS   0.74    0.13
XOP       output           Z     N     VDD   1.12    0.13
========  ===============  ====  ====  ====  ======  ======

Both gates use the same four widths (0.15, 0.42, 0.74 and 1.12 um), and the two
keepers have the same widths, so the topologies are compared on equal terms.

Benches
-------

Inputs are ideal sources with 50 ps ramps, and Z carries 10 fF unless stated.

==============  ==========================================================  ==========================
Bench           Stimulus and figure                                         Limit
==============  ==========================================================  ==========================
recovery        DATA, then both inputs fall. Time from Z at VDD/2 falling   none, recorded
                to N1 at VDD/2 rising.
turnaround      As recovery, with A rising again so that its 50% point      no rebound of Z above
                coincides with Z's 50% fall. Z is watched for 6 ns.         10% of VDD
contention      NULL, A rises, then B 1 ns later. Time from B at 50% to Z   at most 1 ns
                at 90% of VDD.
hold            Held state reached through a real input sequence, then a    at least 5 uA at tt, ss,
                DC current ramped into a low node or out of a high node.    fs
                Log bisection from 0.1 uA to 3 mA, 10 steps (1%).
drift           DC operating point at ss with the keeper cut and the node   recorded
                held at its level by a source (see below).
==============  ==========================================================  ==========================

A rebound is a rise of Z by more than 1% of VDD above its lowest value so far.
The four held states are Z low and Z high, each with A or B alone high. A
measurement that ngspice cannot make is reported as a failure.

The corners are tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C), sf at
1.08 V and -40 C or 125 C (mos_sf), and fs at 1.08 V and 125 C (mos_fs).

How the sizes were chosen
-------------------------

The feedback PMOS was sized first, for recovery, at minimum length. Wider
devices recover faster but make the set fight at sf harder.

=========  ===========  ===========  ==============  ==============  ==============
fb_p (um)  Recovery tt  Recovery ss  Contention sf   Contention sf   Hold N1 high
                                     -40 C           125 C           ss
=========  ===========  ===========  ==============  ==============  ==============
0.15       117 ps       206 ps       240 ps          246 ps          18.2 uA
0.30       98 ps        158 ps       264 ps          268 ps          27.0 uA
0.42       80 ps        128 ps       323 ps          308 ps          37.6 uA
0.50       73 ps        116 ps       406 ps          354 ps          44.6 uA
0.60       66 ps        105 ps       700 ps          460 ps          53.5 uA
0.70       61 ps        98 ps        fails           768 ps          62.2 uA
=========  ===========  ===========  ==============  ==============  ==============

Above 0.50 um the contention time at sf and -40 C grows steeply, and at 0.70 um
Z never reaches 90%. We took 0.42 um, which recovers in 128 ps at ss and keeps
the worst fight at a third of its limit. With the feedback PMOS at 0.42 um, set
NMOS of 0.42 um lose the fight at both sf temperatures, 0.60 um take 496 ps,
0.74 um take 323 ps and 0.80 um take 292 ps (sf, -40 C). We took 0.74 um, the
width of the output NMOS.

The turnaround bench decided the reset pull-down. A partial DATA right after
NULL pulls N2 down through XRNA, and if N2 falls before the feedback PMOS has
lifted N1, Z rises again. A minimum-length pull-down always loses that race, so
we lengthened it at minimum width.

==============  ============  ============  ============  ===============  ===============
XRNA, XRNB      Turnaround    Turnaround    Turnaround    Both inputs to   Both inputs to
(W/L, um)       tt            ss            fs 125 C      Z, tt            Z, ss
==============  ============  ============  ============  ===============  ===============
0.42/0.13       latches       latches       latches       150 ps           242 ps
0.15/0.13       fails 386 mV  fails 430 mV  latches       153 ps           246 ps
0.15/0.20       fails 196 mV  fails 180 mV  fails 289 mV  155 ps           250 ps
0.15/0.30       pass 99 mV    pass 78 mV    fails 122 mV  159 ps           257 ps
0.15/0.40       pass          pass          pass          166 ps           271 ps
0.15/0.50       pass          pass          pass          176 ps           292 ps
==============  ============  ============  ============  ===============  ===============

The millivolt figures are the peak of the rebound of Z. We took 0.15/0.50 um
for margin over the 0.30 um failure at fs. It costs 23 ps at tt and 46 ps at ss
only when both inputs arrive together. When one input arrives first, N2 is
already low before the last input and the delay from the last input does not
pass through these devices.

The feedback NMOS holds N1 low while Z is high. At 0.15 um it gives 36.5 uA
(ss), and a wider device only lowers the inverter's trip point and slows
recovery (135 ps at 0.42 um), so it stays at 0.15 um. The reset PMOS stack
matches the output PMOS at 1.12 um.

In the static gate the keeper never fights the set or reset stacks, because
hold0 and hold1 are their complements. It was swept for hold current alone.

==============  ========  ========  ============  ============
Keeper (um)     ss N      ss N      fs 125 C N    fs 125 C N
                high      low       high          low
==============  ========  ========  ============  ============
0.15            10.0 uA   21.8 uA   11.6 uA       29.8 uA
0.30            14.3 uA   27.2 uA   16.3 uA       35.8 uA
0.42            19.7 uA   38.4 uA   22.5 uA       49.3 uA
0.60            28.1 uA   56.8 uA   31.7 uA       72.3 uA
==============  ========  ========  ============  ============

The PMOS side is the weaker one, so hold0 was set to 0.42 um and hold1 kept
at 0.15 um, which gives both sides about 20 uA at ss, four times the limit.

Figures with the chosen sizes
-----------------------------

The hold columns give the least current over the four held states for each
storage node.

Proposed topology:

======  ========  ==========  ==========  =========  ========
Corner  Recovery  Turnaround  Contention  Hold N1    Hold Z
======  ========  ==========  ==========  =========  ========
tt      80 ps     pass        225 ps      64.8 uA    180.8 uA
ss      128 ps    pass        360 ps      36.5 uA    105.0 uA
sf -40  95 ps     pass        323 ps      47.9 uA    155.5 uA
sf 125  93 ps     pass        308 ps      41.6 uA    142.0 uA
fs 125  108 ps    pass        291 ps      42.0 uA    119.7 uA
======  ========  ==========  ==========  =========  ========

Static topology:

======  ==========  ==========  =========  ========
Corner  Turnaround  Contention  Hold N     Hold Z
======  ==========  ==========  =========  ========
tt      pass        166 ps      34.0 uA    172.0 uA
ss      pass        255 ps      19.5 uA    99.8 uA
sf -40  pass        196 ps      28.1 uA    152.4 uA
sf 125  pass        204 ps      24.9 uA    132.4 uA
fs 125  pass        216 ps      22.3 uA    112.7 uA
======  ==========  ==========  =========  ========

No turnaround run at 10 fF showed a rebound of Z in either gate. Every figure
meets its limit at every corner, including the sf and fs corners of the margins
configuration.

Drift time and step_ns
----------------------

The inner node is cut from its keeper as in the planted faults. In the proposed
gate the feedback inverter's drains are disconnected from N1. In the static gate
the gates of XHPZ and XHNZ are tied to VDD and VSS. The node is then held at its
level by a DC source at ss (1.08 V, 125 C). The leakage is that source's current
at the operating point, and the capacitance is the imaginary part of its AC
current at 100 MHz over 2 pi f, which sums the gate, overlap and junction
capacitances at that state. Z keeps its driver when the keeper is cut, so for Z
we give the current of the driver's off half and its capacitance without the
load, which is what Z would do if its driver's on half were lost.

For each node the shortest drift over its held states is given, because that
state is the first to show a cut keeper.

========  ====  ====================  ======  =======  ==============
Gate      Node  State                 C (fF)  I (pA)   0.5 V drift
========  ====  ====================  ======  =======  ==============
proposed  N1    Z low, B high         4.02    122      16.5 us
proposed  Z     Z low, A or B high    4.37    1153     1.9 us
static    N     Z high, B high        5.57    597      4.7 us
static    Z     Z low, A or B high    2.61    436      3.0 us
========  ====  ====================  ======  =======  ==============

The longer of the two drifts sets each gate's step. The proposed gate needs
``step_ns`` of at least 166000 (ten times 16.5 us, rounded up to 1 us), and
the static gate at least 47000 (ten times 4.7 us). N1 held low drifts far more
slowly (about 230 us), because nothing but gate leakage reaches it once the
feedback inverter is cut. That state does not shorten the step, because the
held-high state already shows the fault.

Proposed gate at 300 fF
-----------------------

With 300 fF on Z and the chosen sizes, the turnaround bench fails at ss and at
fs (125 C), and also at tt. Z latches a false DATA in each case.

======  ==================  ===========  =============================
Corner  Recovery at 300 fF  Z after A    Least A delay that passes
======  ==================  ===========  =============================
ss      473 ps              1.07 V       148 ps after Z's 50% fall
fs 125  381 ps              1.08 V       117 ps
tt      273 ps              1.20 V       78 ps
======  ==================  ===========  =============================

The feedback inverter sees the slow edge of the loaded Z, so N1 recovers three
to four times later than at 10 fF. The last column is a bisection over A's
delay from 0 to 2 ns in 8 steps (8 ps). A partial DATA that arrives less than
148 ps after Z's fall at ss fires the gate. The sizes were not changed for this
case.
