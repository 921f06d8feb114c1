Design review
=============

This page tracks every finding against the design, from the architecture's
own review (DR1 to DR11), from a second review of the plan, and from the
review of the template change that moved the row to 14 tracks. Each row says
what covers the finding now, or which later piece of work will.

Architecture review
-------------------

=====  ========  =========================================  ==========================================  ==========================================
No.    Severity  Failing case                               Fix                                         Covered by
=====  ========  =========================================  ==========================================  ==========================================
DR1    serious   The proposed gate recovers N1 only         Feedback PMOS at minimum length, sized for  Now: the sizing sweeps of the TH22, TH23
                 through its feedback PMOS, so a partial    recovery first. Since the second review,    and TH34w2 gates (schematic), and the
                 DATA right after NULL can latch a false    a small loop NOR drives the feedback        turnaround and hold benches of
                 DATA.                                      inverter, so the output load cannot delay   ``signoff/flightcells.toml`` (tt, ss) and
                                                            the recovery.                               ``signoff/margins.toml`` (sf, fs) on every
                                                                                                        extracted threshold gate, runs of
                                                                                                        2026-12-20. Later: the ring checks of
                                                                                                        release 2.
DR2    serious   A one-site cell or gap notches the rings   ``fc_fill_1`` and ``fc_tap_1`` draw tie     Now: the sign-off abutment check places
                 (Act.b, pSD.b).                            Activ and pSD solid across the site. The    every pair side by side in every flip, and
                                                            block flow fills every empty site.          each cell above and below itself and a
                                                                                                        sample of the others, and the guard bench
                                                                                                        of the sign-off checks every cell, pair
                                                                                                        and flip, the gate, ``fc_fill_1``, gate
                                                                                                        rows and the routed sampler.
DR3    serious   ``fa_stage`` as the routed block lacks     The sampler stays the routed block.         Later: the sampler block.
                 row cells.
DR4    minor     Row = false cells inherit the library      ``lef = ""`` or a block LEF.                Later: release 2 blocks.
                 LEF.
DR5    minor     The sequence configuration was never run.  ``make signoff`` runs the main, sequence    Now: ``make signoff`` runs all three
                                                            and margin configurations.                  configurations.
DR6    serious   Pending rows and the lock fail at their    Parts not built yet have rows of the        Now: ``signoff/pending`` and a run that
                 edges.                                     project's own, keyed by release.            ends in SIGNOFF OPEN with only listed
                                                                                                        rows open.
DR7    minor     The pulse amplitude is not the peak.       Charge is I0 (tau_fall - tau_rise).         Later: release 3.
DR8    minor     Metal2 tracks miss the pins.               Cells put a via landing on a cross point    Now: ``tests/test_template.py`` checks
                                                            of x = 0.24 + 0.48 k and y = 0.42 k.        every pin. Later: ``block/pnr.tcl`` makes
                                                                                                        its own tracks.
DR9    serious   CI does not fit in 60 minutes.             Budgets set for 2 cores, measured.          Now: the runtime page.
DR10   serious   The set fight is worst at sf.              Set network sized against the feedback      Now: the sizing sweeps at sf 1.08 V, -40 C
                                                            PMOS at sf, -40 C and 125 C.                and 125 C, and the contention bench of
                                                                                                        ``signoff/margins.toml`` at sf -40 C and
                                                                                                        125 C on every extracted threshold gate
                                                                                                        (slowest Z 0.28 ns, ``fc_th34w2_1`` at
                                                                                                        sf -40 C, run of 2026-12-20).
DR11   serious   A cut keeper passes nanosecond vectors.    Each threshold gate sets ``step_ns`` to     Now: ``step_ns`` in
                                                            ten times its drift time at ss.             ``signoff/flightcells.toml`` from the
                                                                                                        drift table of the circuits page, and the
                                                                                                        planted keeper cuts of both topologies,
                                                                                                        caught by logic. The steps include the
                                                                                                        extracted wiring of each node.
=====  ========  =========================================  ==========================================  ==========================================

Second review of the plan
-------------------------

Case 1, the false-DATA race at heavy load and at fs. It held. With the
feedback inverter driven by Z, 300 fF on Z delayed N1's recovery until after a
partial DATA had pulled N2 down, and Z latched high at tt, ss and fs 1.08 V
125 C (sizing run of 2026-12-19, schematic netlists). We fixed it at the
cause: the loop of the NOR and the feedback inverter no longer carries the
output, and an output inverter drives Z from N1, so Z cannot fall before N1
has recovered (see the review of the output change below, which found that a
first fix failed at light load). With 300 fF, and with 1 fF and 10 fF, the turnaround bench of
``sizing/th22.py`` now passes at tt, ss, sf and fs in both gates, with at
least 99 ps of margin in the proposed gate (run of 2026-12-19, schematic
netlists). The turnaround row of the
specification is to run at each gate's least and greatest Liberty load and at
tt, ss and fs; that bench is not built yet and its pending row says so.

Case 2, energy, leakage and pin capacitance with no independent check. It
holds for the plan, and the characteriser is not built yet. Its rules are on
the pending list: the load's CV^2 is taken out of rising-output arcs only, and
energy, leakage and pin capacitance each get one cross-check against a second
simulation or the kit's Liberty.

Review of the template change
-----------------------------

A review given only the requirements and the change looked at the move to
14 tracks, the two rows of gate pads, the Metal1 and poly routing inside the
cells, the static gate's hold pairs and the pin landings. It ran pytest,
measured the drawn GDS and ran the sizing benches on schematic netlists,
and did not rerun DRC or LVS, simulate extracted
netlists, route a block or time CI on 2 cores. Figures in the table come from
those runs of 2026-12-19 on the cells as they then stood.

=====  ========  ==============================================  ==============================================
No.    Severity  Finding                                         Outcome
=====  ========  ==============================================  ==============================================
R1     serious   Two rule-table tests still edited the 12-track  Fixed. The tests edit the current values, and
                 values, so pytest failed and sign-off never     ``.ci/run`` calls ``make -k test``, so the
                 ran.                                            sign-off still runs when pytest fails.
R2     serious   The drawn TH22 used other sizes than the        Fixed. The layout scripts read every width and
                 sizing sweep had chosen, and failed the         length from the CDL, and a test holds the CDL
                 turnaround bench.                               to the sizes that the sweep chose.
R3     serious   N1 and Z diffusion of the proposed TH22 lay     Fixed. The layout scripts refuse storage nodes
                 0.78 um apart in the NMOS band, under           closer than node.spacing, and the redrawn gate
                 node.spacing.                                   keeps N1 and X at least 1.00 um apart.
R4     serious   The static gate's hold pairs (14 devices        Kept, and measured. A hold node shared by three
                 instead of 12) load Z with four hold gates and  devices needs a Metal1 join across a band whose
                 bias the comparison.                            only track already carries N. The sizing report
                                                                 gives both forms side by side.
R5     minor     The change note miscounted the devices.         Fixed in the circuits page, which lists
                                                                 every device.
R6     minor     The reason for 14 tracks and its cost were not  Fixed in the template page.
                 recorded.
R7     serious   The larger gates (TH34w2, TH44) may not route   Open. They are the next cells to be drawn on
                 with one band track and one poly crossing, and  this template, and the layout scripts refuse
                 no rule allows a second height step.            any drawing that breaks a rule.
R8     minor     The inner ring contacts of the proposed TH22    Fixed. Islands are placed clear of the routing
                 were 4.96 um apart, and inner_contact_pitch     at the pitch of ``inner_contact_pitch``, and
                 was read by no code.                            the template refuses a wider pitch.
R9     minor     Pins on neighbouring Metal2 tracks at one row   Open until the sampler is routed. The landing
                 leave 0.19 um of Metal2 with Via1_YX.           fits the kit's Via1_YX and Via1_YY; with
                                                                 Via1_YY the Metal2 pads of neighbouring pins
                                                                 are 0.28 um apart.
R10    minor     Strip, the width steps, the crossing and the    Fixed in ``tests/test_template.py`` and
                 landing search had no tests.                    ``tests/test_lef.py``.
=====  ========  ==============================================  ==============================================

Review of the output change
---------------------------

The first fix for case 1 kept the paper's output NOR and added a second,
small NOR to drive the feedback inverter. A review given only the
requirements and that change ran targeted benches of ``sizing/th22.py`` on
schematic netlists (not the full run, not DRC, LVS or extraction, not the
logic check). Figures in the findings come from those runs of 2026-12-19;
figures in the outcomes come from the full run of ``python3 sizing/th22.py``
of the same day. The findings, and what became of each after the output moved
to an inverter from N1:

=====  ========  ==============================================  ==============================================
No.    Severity  Finding                                         Outcome
=====  ========  ==============================================  ==============================================
L1     serious   With 1 fF on Z the output NOR let Z fall        Fixed. Z now comes from N1 through an output
                 before X, a partial DATA at Z's 50% fall        inverter, so it falls only after N1 has
                 pulled N2 down before N1 had recovered, and Z   recovered. At 1 fF the
                                                                 earliest passing arrival is 99 to 157 ps
                                                                 before Z's fall (run of 2026-12-19).
                 latched false DATA at tt, ss, sf and fs.
L2     serious   The -12 ps turnaround margin at fs would not    Open until the turnaround bench runs on
                 survive 1 fF of parasitics on X and N1.         extracted netlists. The
                                                                 schematic margin at fs and 1 fF is 122 ps,
                                                                 against 12 ps before.
L3     minor     The turnaround row and the sweep named only     Fixed. The pending row names the least and the
                 the greatest load, but the least is binding.    greatest load, and the sweep runs 1, 10 and
                                                                 300 fF.
L4     serious   X held high is the softest node (10.4 fC at     Improved. The loop NOR's PMOS went to 0.74 um:
                 tt), softer than the static gate's N.           X held high now takes 14.1 fC at tt, N1 at
                                                                 least 17.5 fC, against 13.3 fC for the static
                                                                 gate's N (schematic, 10 fF). The hardening
                                                                 study will strike N2 as well.
L5     minor     The contention bench judges Z, which rises      Taken. The sweep reports X too, and the
                 before the loop has latched.                    pending contention row holds X to the limit.
L6     minor     keeper_cut_proposed fails logic because N1      Taken. the circuits page says how the cut
                 loses its only pull-up, not through drift; the  gate fails. The logic run with its long steps
                 long step has not been timed.                   is timed once the Liberty exists.
L7     serious   The specification's text still puts Z in the    Open. The deviation is recorded here, in
                 loop, names N1 and Z as storage nodes and       the circuits page and as a pending row; the
                 counts 12 devices, so a guard check written to  specification is not the project's to edit.
                 it would find one label in fc_th22_1.
L8     minor     The guard check will need storage pairs per     Taken into the guard check's pending row.
                 cell, a fail below two labels, an exact name
                 match, and Activ split at GatPoly.
L9     minor     Area, delay and energy moved against the        Partly answered: the inverter output has 14
                 proposed gate (45.2 um2, 18 devices).           devices and 13 sites (36.7 um2). The kit
                                                                 comparison comes with the characteriser.
=====  ========  ==============================================  ==============================================

Review of the inverter output
-----------------------------

The output inverter that landed got a review of its own, given only the
requirements and the change, which ran short ngspice runs on copies of
``sizing/th22.py`` (schematic; not DRC, LVS, extraction, Liberty or the ring).
Turnaround held at tt, ss and fs, Z followed THmn in every sequence tried, and
the planted keeper cut failed from the first NULL. The delays in the outcomes
come from the full run of ``python3 sizing/th22.py`` of 2026-12-19; the
energies, areas and critical charges at 1 fF come from that review's own
runs of that day (areas from the LEF).

=====  ========  ==============================================  ==============================================
No.    Severity  Finding                                         Outcome
=====  ========  ==============================================  ==============================================
M1     serious   The proposed gate loses to the static gate on   Recorded, and open. At tt and 10 fF: DATA 143
                 delay, energy and area, so the ring goal that   against 123 ps, NULL 209 against 138 ps,
                 the proposed gate beats the static one is at    internal energy 32.3 against 19.6 fJ a cycle,
                 risk.                                           36.7 against 31.0 um2. The ring bench of
                                                                 release 2 measures the goal. A faster NULL
                                                                 path is a candidate for study.
M2     serious   The specification still describes the paper's   Open, as L7, with a pending row. The
                 output and names N1 and Z.                      specification is not the project's to edit.
M3     minor     The output inverter trips about 20 mV below     Fixed in the circuits page: the margin is a
                 the loop NOR, so "by construction" was too      matter of timing, and the extracted
                 strong.                                         turnaround run at 1 fF is the proof.
M4     serious   The contention limit cannot be met at 300 fF    Open. Noted in the contention bench's pending
                 by any drive-1 gate: Z needs 2.0 to 3.2 ns.     row: the bench must state its load.
M5     minor     The keeper-cut text described the wrong         Fixed in the circuits page.
                 failure.
M6     minor     L1 quoted the wrong margin range.               Fixed (99 to 157 ps).
M7     minor     The critical charges were given without their   Taken: the figures above are at 10 fF. At 1 fF
                 load, and Z of the proposed gate was not        the static gate's N drops to 11.8 fC, and the
                 struck.                                         proposed gate's Z glitches past 50% at 29 fC
                                                                 (Z high) and 39 fC (Z low) but cannot flip.
                                                                 The hardening study strikes Z in both gates.
M8     minor     The logic check's 178 us steps have not been    Open until the Liberty exists; then it is
                 timed on extracted netlists.                    timed in the runtime page.
M9     minor     The proposed gate was drawn as blocks only.     Fixed: the circuits page draws every device
                                                                 of both gates.
=====  ========  ==============================================  ==============================================

Review of the first landing
---------------------------

A review of the landing of the first cells ran the project as a new user
would (fresh clone, empty HOME, both README commands on 2 cores), tried
mutations on copies, fed bad input to the readers and ran a random DATA/NULL
stress of the extracted TH22s. Each finding below names the test or run that
covers it now. "pytest" means ``make pytest`` at the commit that adds this
section, which ran every test named here.

=====  ========  ==============================================  ==============================================
No.    Severity  Failing case                                    Fix and cover
=====  ========  ==============================================  ==============================================
F1     serious   The Verilog model was checked against           Literal truth tables of every gate in
                 ``Cell.next_z``, the function that writes       ``tests/test_verilog.py`` judge the Python
                 it, so weights could be ignored unseen.         model, the UDP rows and the iverilog runs. A
                                                                 copy with TH34w2's weight on B fails 4 tests,
                                                                 one with weights ignored fails 7.
F2     minor     Tests of helpers written in the test files,     Removed or made to assert on what the
                 and two tests that asserted nothing.            product drew (``tests/test_template.py``).
F3     minor     The LEF writer's branch for a port of no        Directions come from PININFO, and a port
                 known direction had no test.                    with a missing or unknown direction stops the
                                                                 writer (``tests/test_lef.py``).
F4     minor     ``python -m flightcells.gds`` ended in a        One line and a non-zero exit for every cause
                 traceback without PDK_ROOT or with a short      (``tests/test_gds.py``).
                 PMOS band.
F5     minor     The rule loader took a table without a rule     The loader holds the list of kit rules that
                 that the scripts read, a missing grid, and a    the code reads and refuses a table without
                 table that is not UTF-8.                        one. A test scans the code for rule names
                                                                 (``tests/test_rules.py``).
F6     minor     The CDL reader let bad numbers, repeated        Each fails with its file and line
                 devices and parameters, a missing .ENDS, a      (``tests/test_cdl.py``).
                 second .SUBCKT and unknown models through.
F7     serious   Three cell lists could drift apart, and         One list in ``flightcells/library.py``,
                 ``Cell.storage`` named N1 and Z while the       checked against the layout scripts, the
                 layout labels N1 and X.                         schematics and the sign-off configuration.
                                                                 Storage names are tested against the TEXT
                                                                 labels of every drawn cell
                                                                 (``tests/test_library.py``).
F8     minor     Pin directions lived in ``library.py`` as well  Every CDL carries ``*.PININFO`` and the LEF
                 as in the schematics.                           writer reads directions from it.
F9     serious   LEF pins had no antenna areas, so OpenROAD      ANTENNAGATEAREA and ANTENNADIFFAREA measured
                 could not check antennas in a block.            from the GDS. Gate areas are tested against
                                                                 W times L from the CDL.
F10    minor     ``sizing/th22.py`` kept its own copy of the     The sweeps read the schematics and override
                 sizes.                                          only the swept devices
                                                                 (``tests/test_sizing.py``).
F11    minor     The Makefile touched the machine's own          A stamp file inside ``.venv``; klayout and
                 interpreter, and versions were not pinned.      pytest pinned.
F12    minor     ``.ci/run`` asked for rsync, and the band       rsync dropped; ``make bands``.
                 command ran with the system python.
F13    serious   ``gate_netlist(..., cut=True)`` put a fault     The drift run cuts the keeper with a patch
                 switch in the product.                          that opens as a deliberate test bug, applied
                                                                 to a copy of the schematic in its run folder.
F14    serious   A random stress found the release case          ngspice cases in ``tests/cases/crossing``
                 failing in both extracted TH22s.                (``tests/test_crossing.py``). Each failing
                                                                 case is a ``release1:case`` row of
                                                                 ``signoff/pending``, and the test fails when
                                                                 a listed case starts to hold.
F15    serious   ngspice 45 started two threads in every run.    ``flightcells/ngspice.py`` refuses a deck
                                                                 without ``num_threads=1``
                                                                 (``tests/test_ngspice.py``).
F16    minor     Documents said what a person did, and the       Reworded. The flat island is 0.42 by 0.22 um
                 template page disagreed with the rule table.    and the area table names its run.
F17    minor     The review's findings had no table.             This section.
F18    minor     Comments, headers and names did not follow      Rewritten in the files touched. The layout
                 the project's style, and cell scripts indexed   scripts look devices up by name, and the
                 devices by position.                            drawn GDS of every cell is unchanged
                                                                 (klayout's LayoutDiff, before and after).
=====  ========  ==============================================  ==============================================

The release cases were written with the project's convention for a window:
a ramp's time is its 50% point, counted from Z's 50% crossing. With A and B
rising together, a 200 ps fall of A centred on the crossing would start
before A had risen, so A rises 200 ps before B and B sets the gate. At 10 fF
the proposed gate holds when A falls 50 ps after the crossing, and at ss and
fs with 10 fF it holds at the crossing. Those cases are in as passing cases.
A 20 ps fall at tt and 1 fF shows the failure in its plain form: Z reaches
0.82 V and falls back to 0.

The amended architecture's review (RA1 to RA5 of the design review of the
architecture) is covered as follows.

=====  ==============================================  ==============================================
No.    Finding                                         Covered by
=====  ==============================================  ==============================================
RA1    The release bench fails the built proposed      Now: the release bench of both sign-off
       TH22.                                           configurations. With the feedback inverter
                                                       redrawn beside X, the extracted gate passes at
                                                       every corner (tightest -3.9 ps at sf -40 C,
                                                       1 fF, run of 2026-12-20). The release cases
                                                       with a 200 ps ramp still fail, listed.
RA2    The proposed gate is slower than the static     Now: the output-form study of 2026-12-20. No
       one.                                            form beats static (chosen 333/520 ps against
                                                       261/403 ps at tt/ss, schematic), stated as a
                                                       finding in the report.
RA3    X can be the weakest node.                      Now: the output-form study keeps the weakest
                                                       node at or above the static twin's: X held low
                                                       takes 21.6 fC at tt against 13.3 fC for the
                                                       static N (schematic, 2026-12-20).
RA4    A full-cycle energy integral cannot see a       Now: ``tests/test_crosscheck.py`` integrates
       swapped edge.                                   the DATA and NULL windows apart, at the least
                                                       and greatest load, arc by arc.
RA5    Leakage from VDD alone reads low.               Now: the characteriser takes leakage from VDD
                                                       and every input source, and
                                                       ``tests/test_crosscheck.py`` shows that VDD
                                                       alone misses the kit's Liberty.
=====  ==============================================  ==============================================

Review of the proposed TH23 and TH34w2 and the spec benches
------------------------------------------------------------

A review given only the requirements and the change looked at the proposed
TH23 and TH34w2, the redrawn proposed TH22, the hold, contention, turnaround
and release benches, the margins configuration and the three new planted
faults. It read the change and ran nothing. It found the circuits true to the
proposed topology, the hold and contention benches true to their rows, and
each planted fault caught for the reason that its patch gives.

=====  ========  ==============================================  ==============================================
No.    Severity  Finding                                         Outcome
=====  ========  ==============================================  ==============================================
V1     serious   The release bench lowered only the least set    Fixed. Where every input but the remaining one
                 that completes DATA with the remaining input,   reaches threshold on its own (TH23, TH34w2),
                 never every input but one, so the BC chain of   a further run raises every input at once and
                 TH23 and the BCD chains of TH34w2 never         lowers all but the remaining one, and the
                 released.                                       worst run gives the window. TH22 is unchanged.
V2     serious   The margins run would fail on the known         Fixed. The redrawn ``fc_th22_1`` passes the
                 release miss of ``fc_th22_1``, and pending      release window at every corner, the pending
                 rows still called the benches unwritten.        rows say what is built, and the window
                                                                 benches are committed with their entries.
V3     minor     The hold figure was the least current that      Fixed. The bench prints the greatest current
                 flipped the gate, the upper end of its 2%       at which the gate held.
                 bracket.
V4     minor     A window below the search range prints its      Kept. The bound is a lower bound on the
                 bound as a margin.                              margin, so a row cannot pass on it falsely,
                                                                 and the command log says "at most". The
                                                                 datasheets do not give the windows yet
                                                                 (pending row).
V5     minor     ``step_ns`` of the new gates comes from         Fixed. The drift of every threshold gate
                 schematic capacitance, and extracted wiring     adds the extracted wiring of its node, and
                 lengthens the drift.                            the steps grew by 1.5 to 1.7 times.
V6     minor     The three- and four-deep reset stacks keep      Open, in ``signoff/pending``. The sizing
                 1.12 um instead of being widened by depth.      reports give what widening would buy.
V7     minor     The generated bench entries were not compared   Fixed. Both files are ``[[rebuilt]]`` items
                 with a rebuild.                                 of the main configuration.
=====  ========  ==============================================  ==============================================

Review of one timing arc per side state
---------------------------------------

The architecture gave each timing arc the ``when`` of its slowest side state,
and the characteriser ranked the side states by the sum of their delays at
three grid points. STA applies an arc whatever its ``when``, so a side state
that was slower at other points had no table. In the side-state check of
2026-12-20 on the Liberty of commit ``d14bdc9``, ``fc_th23_1`` C to Z rise with
A high and B low was up to 14% slower than its table (93.5 against 81.8 ps at
tt, 18.6 ps and 1 fF). The characteriser now writes one arc for
each side state, and ``make sidestates`` holds the greatest table of each input
and output edge against every side state. A review given only the requirements
and the change read the diff, ran the unit tests of the touched files and
compared the old and the new Liberty in Python. It ran no make, sign-off or
characterisation. It found no major fault and confirmed that every arc, power
group, leakage state and capacitance of the old Liberty is unchanged.

=====  ========  ==============================================  ==============================================
No.    Severity  Finding                                         Outcome
=====  ========  ==============================================  ==============================================
R1     minor     The runtime page had no figure for the new      Fixed. The page gives both on 8 and 2 cores,
                 check, and the characterisation grew, and the   and the check runs every cell and corner in
                 check ran one cell at a time.                   one pool of workers.
R2     minor     The ngspice case on the one-arc Liberty         Fixed. It asserts the transition too.
                 asserted the delay only.
R3     minor     The greatest of two tables was not tested for   Fixed, in both orders, for delay and
                 transition, nor in both orders.                 transition.
R4     minor     The comparison took the greatest arc without    Fixed. Arcs of one input and output edge must
                 refusing garbled results.                       start on one input edge with distinct
                                                                 ``when``.
R5     minor     No test that each side state's figures land     Fixed, a test of the characteriser's assembly
                 under its own ``when``.                         with unequal figures for every state.
R6     note      The check passed with nothing to check, and     Fixed. Both are refused.
                 ignored a Liberty for a corner it did not run.
R7     minor     The rule was written out in four places, and    Fixed. The README and the module give it.
                 some wording broke the house style.
R8     note      The datasheet sentence said that an arc         Fixed. It says that each ``when`` names one
                 applies under its ``when``.                     side state and STA takes the greatest arc.
R9     note      The check shares its side-state list and decks  Kept. It guards the tables that STA reads,
                 with the characteriser, so it cannot find a     and the unit tests of the characteriser pin
                 fault in either.                                the side-state lists of each gate.
R10    note      The passing report was older than the           Fixed. The check was run again on the
                 committed Liberty.                              committed files.
=====  ========  ==============================================  ==============================================
