Sign-off run times
==================

These are whole runs of ``signoff run signoff/osa.toml`` (signoff 1.6c) on
the 8-core development machine, 19 December 2026, at commit 3b61b15 with the
views from ``make cells``. The two-core run was limited with
``taskset -c 0,1``. An ngspice session is counted as a tool command under
``build/signoff/osa`` that runs ngspice
(``find build/signoff/osa -name '*.cmd' | xargs grep -l ngspice | wc -l``).

=====================  ==========  =========
Check                  8 cores     2 cores
=====================  ==========  =========
original, pex, lvs     2 s each    2 s each
lef                    2 s         3 s
logic                  7 s         22 s
drc                    8 s         9 s
abutment               15 s        21 s
faults (two builds)    22 s        37 s
Whole run (wall)       38.0 s      60.0 s
ngspice sessions       2           2
=====================  ==========  =========

Checks run side by side, so the whole run is shorter than the sum. The two
ngspice sessions are the logic check of osa_fa_mirror_1 at tt_025C_0v50 and
ss_n40C_0v50. The plan's estimate of at least 44 sessions holds once the
benches and the other nine cells exist; it will be measured again then.

In the same state, ``make cells`` built osa_fa_mirror_1 in 114 ms (release
build), as ``osa cells`` prints it.

Characterisation run times
--------------------------

``osa char`` characterises osa_fa_mirror_1 with one ngspice session for each
corner, the two side by side. Each session loads the models once and runs the
first estimate, 300 two-edge transients (12 input cases at 25 table points)
and the eight leakage operating points. In the clean-clone run of ``.ci/run``
at commit 7769650 on the 8-core development machine, ``osa char`` took 89 s,
of which the tt session took 88.6 s and the ss session 84.3 s, as ``osa
char`` prints them. ``osa char -j 2`` took 72.5 s at commit 833b5a4 with no
other run beside it. The Liberty files of repeated runs were equal byte for
byte.

The other steps of that CI run took 16 s (cargo build), 1 s (``signoff
extract``), under 1 s (``osa cells`` and ``osa verilog``), 78 s (``make
test``) and 21 s (``signoff run``).

With the second estimate at 16 fF and the loads chosen per corner, ``osa
char`` took 151.9 s on the 8-core development machine for the working tree of
commit 1440ce1 (both sessions side by side), against 145.4 s for the same
cell with the fixed loads of commit 95389eb, measured on the same machine
the same morning.

``bench/char_per_point.sh -j 2`` characterises the same cell twice in one
run: with ``osa char``, and with the same decks split into one ngspice process
for each table point (``bench/split_deck.py``). The leakage points stay in the
first point's deck of each corner, and every point deck repeats the first
estimate. Every ``run``, ``values`` and ``leak`` line of the split decks
equalled those of the single sessions.

=======================================  ============  ==========
Way                                      Model loads   Wall time
=======================================  ============  ==========
``osa char``, one session a corner       2             70.9 s
one process a table point                50            205.1 s
Ratio, per point to ``osa char``         25.0          2.89
=======================================  ============  ==========

This run was made at commit 833b5a4 (with a change under ``src/`` that did not
alter the decks), with both ways under ``nice -n 10`` while other work ran on
the machine. An earlier run under the same conditions gave 70.9 s and 191.7 s
(ratio 2.70). Loading the models alone took 3.7 to 4.1 s a process.

Benches and block
-----------------

The clean-clone run of ``.ci/run`` at commit 805d7fc on the 8-core
development machine took 9 min 7 s in all. Its steps took 16 s (cargo build),
2 s (``signoff extract``), 80 s (``osa char``), 36 s (``make block``, on 4
cores), 292 s (``make test``), 116 s (``signoff run``) and 4 s (``make
lvtn9``).

In that sign-off run the spec check took 103 s for six ngspice sessions (the
compare, vmin and kit benches at both corners, side by side), and the kit
bench at ss, -40 C was the longest of them. The routed check of the block
took 8 s. The run held 18 ngspice sessions in all.

``make test`` now spends most of its time in the bench tests, each of which
runs its own benches one session at a time: ``vmin_rule.sh`` and
``vmin_second.sh`` about a minute each, ``compare_miss.sh`` about 25 s and
the other compare checks 5 to 15 s each.

The clean-clone run of ``.ci/run`` at commit 27cf668, with the new load
axis, the kit's leakage from long transients and ``tests/kit_leakage.sh``,
took 21 min 42 s on the 8-core development machine and 38.5 CPU-minutes
(user and system time of the whole run). Its steps took 25 s (cargo build),
2 s (``signoff extract``), 175 s (``osa char``), 68 s (``make block``), 805 s
(``make test``), 216 s (``signoff run``) and 10 s (``make lvtn9``).
``tests/kit_leakage.sh`` runs the kit bench at ss once more through ``signoff
sim`` (about 3.5 min), and ``tests/char_second.sh`` builds a planted copy of
the crate, so both add to ``make test``.
