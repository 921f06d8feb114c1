Runtime
=======

CI must finish within 60 minutes on a machine with 2 cores, so every step of
``make test`` is timed on all 8 cores of the current machines and on 2 of them
(``taskset -c 0,1``), against the 2-core budget of the specification.

The figures below come from one run of each step in a fresh clone of commit
``c73153f`` on 2026-12-19 (the install on 8 cores from commit ``cbc74c6`` the
same day), timed with ``/usr/bin/time``: ``make .venv/bin/python``
(the venv and pip install), ``make all`` (GDS, LEF and Verilog of the seven
cells), ``make pytest`` and ``signoff run signoff/flightcells.toml``. The
sign-off run held drc, abutment, lvs, pex, lef, original and rebuilt; logic,
liberty, arcs and routed stopped at once because their inputs do not exist yet.

=========================================  =========  =========  ===========
Step                                       8 cores    2 cores    Budget
=========================================  =========  =========  ===========
install (venv, pip)                        18.7 s     19.4 s     4 min, with
                                                                 build and
views: GDS, LEF, Verilog                   0.9 s      1.0 s      extraction
pytest (225 tests)                         2.9 s      2.3 s      2 min
sign-off, main configuration               20.5 s     48.6 s     24 min
characterisation, both corners             not built  not built  12 min
sampler and rings, place and route         not built  not built  8 min
sequence and margin configurations         not built  not built  6 min
=========================================  =========  =========  ===========

On 2 cores most of the sign-off run goes to abutment and DRC, which run side
by side. The whole of ``make test`` takes under a minute and a half on 2
cores, well inside the 60 minutes, and the parts still to come carry the rest
of the budget. The logic check will be the one to watch: its threshold-gate
vectors last 178 us (proposed) and 44 us (static), and it has not been timed
because it needs the Liberty.
