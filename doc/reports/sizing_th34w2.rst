TH34w2 sizing, proposed gate
============================

``fc_th34w2_1`` is the proposed gate of TH34w2 (Z rises on A B + A C + A D +
B C D, A counted twice). It keeps the loop, feedback inverter and output
inverter of ``fc_th22_1`` at their sizes, and this report sizes the set and
reset networks around them and confirms the feedback inverter against the
wider set network.

Every figure comes from one run of ``python3 sizing/th34w2.py`` on
2026-12-20 (ngspice 45, one thread a run, two runs at a time, 3 minutes 21
seconds). The script builds its netlists from ``cdl/fc_th34w2_1.cdl`` with the
benches of ``sizing/th22.py`` given four inputs, prints its tables and writes
them to ``build/sizing/th34w2/th34w2_results.txt``. All figures are of the
schematic, without layout parasitics.

Circuit
-------

The set network is A with each other input, and B with C and D, as series
chains from N1 to VSS. The natural form, one A device in series with B, C and
D in parallel, would put one inner node on the A device and three others.
Drawn as fingers, that node would join eight gates, and a strip holds a node
between two gates only, so its pieces would lie between VSS nodes with no free
track to join them. Each A pair therefore keeps its own A device, as in
``fcs_th34w2_1``. The reset network is the four-deep PMOS stack and four
parallel NMOS, as in ``fc_th22_1`` with two more inputs. The gate has 31
devices.

=================  ==========================  =============  ===========================
Network            Devices                     W (um)         Drawn as
=================  ==========================  =============  ===========================
set, A pairs       MNS1A-MNS1B, MNS2A-MNS2C,   1.48           two 0.74 um fingers each
                   MNS3A-MNS3D
set, B C D         MNS4D-MNS4C-MNS4B,          0.74           three chains, one finger
                   MNS5D-MNS5C-MNS5B,                         each
                   MNS6D-MNS6C-MNS6B
reset PMOS         MPRA, MPRB, MPRC, MPRD      1.12           one finger each
reset NMOS         MNRA, MNRB, MNRC, MNRD      0.30
loop NOR           MNL1, MNL2 / MPL1, MPL2     0.30 / 1.48    MPL1 and MPL2 in two fingers
feedback inverter  MNF / MPF                   0.30 / 0.60
output inverter    MNO / MPO                   0.74 / 1.12
=================  ==========================  =============  ===========================

All devices are 0.13 um long. The A pairs take the set sizes of
``fc_th22_1``, so the weakest A path is the TH22 set stack.

Benches
-------

The load on Z is 10 fF unless a table says otherwise. Inputs are ideal
sources with 50 ps ramps, and the corners are those of the TH22 report.

===========  ==========================================================  ==========================
Bench        Stimulus and figure                                         Limit
===========  ==========================================================  ==========================
fight        NULL held. The inputs of one set path rise at 0.5 ns but    Z and X reach 90% of VDD
             one, which rises at 1.5 ns, for each choice of that last    within 1 ns
             input. Time from the last input at 50% to Z and to X at
             90%.
recovery     DATA on every input, then NULL. Time from X falling to N1   recorded
             rising and from N1 rising to Z falling, all at VDD/2.
turnaround   As recovery, then each largest input set below the          Z stays below 10% of VDD
             threshold (A; B C; B D; C D) rises again in its own run,    with no rebound
             with its 50% point at Z's 50% fall.
delay        Every input rises together, or falls together. Time from    recorded
             the inputs at 50% to Z at 50%.
hold         A held state, then a DC current ramped into a low node or   at least 5 uA at tt, ss and
             out of a high node. Log bisection from 0.1 uA to 3 mA.      fs 125 C
drift        The node held by a source at ss with the feedback           sets step_ns
             inverter's drains moved off N1 (for X, the current of the
             loop NOR's off half). C from the AC current at 100 MHz.
===========  ==========================================================  ==========================

How the sizes were chosen
-------------------------

The B C D stack is three deep, and the A pairs are two deep at 1.48 um, so
widening by depth asks for 2.22 um. The band holds 0.74 um, and a stack of
fingers would need its inner nodes joined across the strip, so the stack is
drawn as parallel chains of 0.74 um, each with inner nodes of its own. One
chain loses the fight to the feedback PMOS, and two pass.

==========  ==============  ==============  ==============
Chains      sf -40 C (ps)   sf 125 C (ps)   ss (ps)
==========  ==============  ==============  ==============
1 x 0.74    fails           fails           1633 / 1550
2 x 0.74    364 / 317       322 / 270       372 / 305
3 x 0.74    246 / 203       239 / 194       289 / 229
==========  ==============  ==============  ==============

The figures are Z at 90% and X at 90% after the last of B, C and D. With one
chain, Z never reaches 90% at sf. We took three chains, the width by depth,
which puts the B C D path level with the A pairs (240 ps at sf and -40 C).

The reset stack is four deep. Widening it by depth would take two 1.12 um
chains, which add 1.12 um of PMOS gate to every input.

===========  =============  =============  ===================
Reset PMOS   NULL delay tt  NULL delay ss  Turnaround ss, 1 fF
===========  =============  =============  ===================
1.12 um      360 ps         568 ps         pass, Z peak 0 mV
2 x 1.12 um  319 ps         503 ps         pass, Z peak 0 mV
===========  =============  =============  ===================

Two chains save 41 ps of NULL delay at tt (11%) and 65 ps at ss, and either
width passes turnaround. We kept one chain of 1.12 um, the band's width, so
that each input carries one reset PMOS gate, as in ``fcs_th34w2_1``.

Figures with the chosen sizes
-----------------------------

Set fight, Z at 90% / X at 90% after the last input, 10 fF:

========  ==============  ==============
Corner    Path A B (ps)   Path B C D (ps)
========  ==============  ==============
sf -40 C  240 / 195       246 / 203
sf 125 C  238 / 189       239 / 194
ss        292 / 228       289 / 229
========  ==============  ==============

Every case is within the 1 ns limit by more than three times.

Recovery and turnaround:

========  =========  ============  ============  =====================
Corner    Load (fF)  X to N1 (ps)  N1 to Z (ps)  Turnaround
========  =========  ============  ============  =====================
tt        1          100           41            pass, Z peak 0 mV
tt        10         100           79            pass, Z peak 0 mV
ss        1          161           69            pass, Z peak 0 mV
ss        10         161           131           pass, Z peak 0 mV
fs 125 C  1          140           45            pass, Z peak 0 mV
fs 125 C  10         139           96            pass, Z peak 0 mV
========  =========  ============  ============  =====================

N1 recovers more slowly than in ``fc_th22_1`` (161 ps against 100 ps at ss),
because it carries the drains of five set chains more against the same
feedback PMOS. N1 still crosses VDD/2 before Z in every case, and no
returning input set lifted Z.

The delay from every input to Z at 50% is 78 ps rising and 360 ps falling at
tt, and 115 ps and 568 ps at ss. The fall is the NULL path through N2, X, N1
and the output inverter, slowed by the four-deep reset stack.

Hold current in uA, 10 fF on Z, in four held states: Z low with A high
(z0_a) or with B and C high (z0_bc), and Z high with A alone (z1_a) or D
alone (z1_d) still high:

========  ====  ======  =======  ======  ======
Corner    Node  z0_a    z0_bc    z1_a    z1_d
========  ====  ======  =======  ======  ======
tt        N1    89.4    89.4     94.0    94.0
tt        X     92.1    92.1     117.3   117.3
ss        N1    51.9    51.9     50.9    50.4
ss        X     48.9    49.3     68.1    68.1
fs 125 C  N1    58.6    58.0     67.4    67.4
fs 125 C  X     64.8    64.8     77.6    77.6
========  ====  ======  =======  ======  ======

The least is 48.9 uA (X, Z low, ss), nearly ten times the limit.

Drift time and step_ns
----------------------

Each node is held at ss in every held state, Z low or high with each of the
seven input sets below the threshold (A, B, C, D, B C, B D and C D). The
table gives each node's shortest drift with Z low and with Z high.

====  =====================  ======  ======  ===========
Node  State                  C (fF)  I (pA)  0.5 V drift
====  =====================  ======  ======  ===========
N1    Z low, B and C high    10.13   1030    4.94 us
N1    Z high, A high         25.43   40.5    314 us
X     Z low, any input set   3.20    759     2.11 us
X     Z high, any input set  4.43    69      32.1 us
====  =====================  ======  ======  ===========

N1 held high with Z low drifts first with B and C high. Every B C D chain and
the A B and A C pairs then leak through one off device each, which doubles the
leakage of the state with B alone high (534 pA). The longest of the two nodes'
shortest drifts is N1's 4.94 us, so step_ns for ``fc_th34w2_1`` is 50000
(ten times 4.94 us, rounded up to 1 us). As in ``fc_th22_1``, X keeps its
NOR after the cut, so its row is a bound.

As a check of the capacitance, ``fc_th22_1``'s N1 in the same state (Z low,
B high) measured 5.65 fF in the same run, and one off 0.74 um set drain held
at VDD 0.872 fF/um. The five set drains that this gate adds to N1 (MNS2A and
MNS3A at 1.48 um, MNS4D, MNS5D and MNS6D at 0.74 um, 5.18 um in all) bring
that to 10.17 fF, against the 10.13 fF measured.
