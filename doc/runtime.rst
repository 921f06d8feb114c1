Runtime
=======

CI must finish within 60 minutes on a machine with 2 cores, so every step of
``make test`` is timed on all 8 cores of the current machines and on 2 of them
(``taskset -c 0,1``), against the 2-core budget of the specification.

The figures below come from one run of each step in a fresh clone of commit
``c7e4928`` on 2026-12-20, each step a separate ``make`` call timed by the
shell. Other jobs kept the machine's load average between 2 and 12 during
both runs (8 to 11 for most of the 2-core run), so the figures are upper
bounds. A separate ``make comparison`` call characterises our cells a second
time, so the kit's own share is that figure less the characterisation; in
``make test``, which is one ``make`` call, the cells are characterised once.

=========================================  =========  =========  ===========
Step                                       8 cores    2 cores    Budget
=========================================  =========  =========  ===========
install (venv, pip)                        18.6 s     18.3 s     4 min, with
                                                                 build and
views: GDS, LEF                            1.2 s      1.2 s      extraction
extraction (``signoff extract``)           3.2 s      5.2 s
characterisation, both corners, 4 cells    55.3 s     86.1 s     12 min
kit cells and comparison (with a second    70.5 s     101.0 s
characterisation of our cells)
Verilog and datasheets                     0.4 s      0.5 s
sampler, place and route and GDS           4.9 s      4.0 s      8 min
pytest (990 tests)                         57.5 s     71.6 s     2 min
sign-off, main configuration               52.4 s     87.4 s     24 min
sequence configuration                     not timed  not timed  6 min
=========================================  =========  =========  ===========

With four cells and no spec benches, the whole of ``make test`` took about
5 minutes on 2 cores. With eleven cells and the spec benches in both
configurations, ``.ci/run`` on a clean clone took 2346 s (39 minutes) on 2
cores (``taskset -c 0,1``, other jobs on the other cores) at commit
``45f445d`` on 2026-12-20. Of that, the main sign-off's spec check took 805 s
and the margins run 760 s. Pytest failed in that run on a test-case Liberty
that lacked the new cells (fixed at ``79b1833``), and every sign-off run
still ran to its end. The logic steps grew afterwards by 1.5 to 1.7 times,
which adds a few minutes to the logic checks. The spec benches are now the
step to watch, ahead of the characterisation, which grows at about 3 s of one
core for each arc and corner. The logic check with its long held-state steps (152 us for
``fc_th22_1``) takes under 20 s.

Sequences and planted faults
----------------------------

With six threshold gates and four planted faults, the sequence configuration
and the faults check were timed on their own, on 8 cores and on 2
(``taskset -c 0,1``), on 2026-12-20 at commit ``74bf028``. Other jobs kept the
load average between 2 and 5, so these too are upper bounds.

==============================================  =======  =======
Run                                             8 cores  2 cores
==============================================  =======  =======
sequence configuration, logic check only        61 s     122 s
(166 DATA/NULL cycles)
main configuration, faults check only (four     162 s    287 s
faults)
==============================================  =======  =======

The runs were ``signoff run signoff/sequences.toml --only logic`` and
``signoff run signoff/flightcells.toml --only faults``. The steps then grew by
the extracted wiring of each storage node (1.5 to 1.7 times), and the
sequence configuration took 107 s on 6 cores beside a faults run.

Each fault rebuilds one cell and runs the check that must catch it on a copy
of the project, so the faults check grows with the number of faults rather
than with the library.

Side-state check
----------------

The Liberty has one arc for each side state, and ``make sidestates`` runs every
one of them again at all 25 grid points at tt and ss, 3,800 points for the
seven cells with inputs, all cells and corners in one pool of workers. On
2026-12-20, on the Liberty of commit ``1d1a8d7``, it took 88 s on 8 cores
(629 s of CPU) and 225 s on 2 (``taskset -c 0,1``), with a load average of 2
to 5 from other jobs. The characterisation itself, now one deck for each arc,
side state and corner, took 95 s on 8 cores in a ``make lib`` run of the same
day, against 106 s with the three-point ranking of side states that it
replaced.

Spec benches
------------

The hold, contention, turnaround and release benches run once for each
threshold gate and corner, as commands of the sign-off. The main
configuration runs 43 of them (tt and ss, with the guard check) and the
margins configuration 54 (sf at -40 C and 125 C, and fs). Run side by side
on all 8 cores on 2026-12-20 (the tree of commit ``cf482e1``), the whole main sign-off
took 540 s (1971 s of CPU) and the margins run 454 s (1627 s of CPU). Both
shared the cores, so on 2 cores we expect about half the CPU time each, some
16 and 14 minutes, which is what ``make test`` now spends most of its time
on. The windows dominate: each search is up to eleven ngspice runs for every
input choice and load. Two settings keep them in budget. The largest time
step is 10 ps instead of 1 ps, which gave the same windows to 0.1 ps in a
quarter of the time, and the sign-off searches 0.5 ns round the crossing in
8 steps, so a window of more than 250 ps prints that bound after two runs.
With 1 ps steps and a 2 ns search, four gates at tt and ss alone took 3109 s
on 2 workers.

On a quiet machine the characteriser's own run of 2026-12-19 took 9 s on 8
cores and 27 s on 2 for the three cells with inputs then listed, and the
sampler's place and route took 2.4 s and 2.8 s (medians of three runs of
``make block``).
