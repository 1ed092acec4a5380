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

``runtime/char_per_point.sh -j 2`` characterises the same cell twice in one
run: with ``osa char``, and with the same decks split into one ngspice process
for each table point (``runtime/split_deck.py``). The leakage points stay in the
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

Study command and bench runs
----------------------------

``make test`` used to simulate the benches again: five compare tests,
``vmin_second.sh`` and ``kit_leakage.sh`` each ran ``signoff sim``, and its
scripts ran one at a time. It now reads the bench runs of the sign-off of
``make study`` and runs four scripts at a time. Both were run one after the
other on the 8-core development machine on 20 December 2026, each on the
views, netlists, sessions of ``osa char`` and routed block of the same
``make study``:

==========================  ==========  ==========  ================
``make test``               Wall        CPU         Longest script
==========================  ==========  ==========  ================
commit 1726281 (before)     1,326 s     1,702 s     run one at a time
commit d8ec417 (after)      200 s       702 s       ``vmin_rule.sh``, 199 s
==========================  ==========  ==========  ================

CPU is the user and system time of ``make test`` and everything it started.
The first run of the new ``make test``, at commit 4ed1d9a, took 198 s and
718 s of CPU but failed in ``tests/study_fail.sh``, which took a sub-make's
error line for the verdict; commit d8ec417 mends that test, and the row above
is the run after it. ``vmin_rule.sh`` now sets the time of ``make test``. It
runs eleven stand-in chains one after the other.

The vmin bench runs one ngspice process a chain. ``runtime/vmin_chains.sh``
times ``signoff sim`` of the bench with the chain of osa_fa_mirror_1 alone
(``signoff/osa.toml``) and with the same chain in each of the six places of
the specification's adders (``tests/cases/vmin_six.toml``), one run after the
other, at commit 4ed1d9a on the 8-core development machine:

==============  ============  =========  =========
Corner          Chains        Wall       CPU
==============  ============  =========  =========
tt_025C_0v50    1             197 s      197 s
tt_025C_0v50    6             210 s      1,219 s
ss_n40C_0v50    1             121 s      122 s
ss_n40C_0v50    6             196 s      1,134 s
==============  ============  =========  =========

Every chain printed the same figures as the one chain (475 and 175 mV at tt,
500 and 275 mV at ss). The wall time of six chains is close to that of one,
but each chain costs its own CPU time, and at ss each of the six took about
1.5 times the CPU time of a chain alone. With the six adders of the
specification drawn, the vmin bench will therefore cost about 39
CPU-minutes of a CI run. The one chain at tt took 118 s in an earlier
``signoff sim`` run of the same bench files, before they were committed, while
less else ran on the machine, so these times vary by up to two thirds between
runs.

The clean-clone run of ``.ci/run`` at commit 305c644, which calls ``make
study`` and ``make test`` with an empty HOME, took 12 min 4 s on the 8-core
development machine and 38.0 CPU-minutes:

==============  =========  ============
Step            Wall       CPU
==============  =========  ============
``make study``  465 s      1,502 s
``make test``   257 s      777 s
Whole run       724 s      2,282 s
==============  =========  ============

In ``make study``, ``signoff extract`` ended 33 s after the start, the block
flow 82 s later and ``osa char`` 174 s later, side by side. ``signoff run``
then took 257 s, of which the spec check took 227 s for the compare, kit and
vmin benches at both corners. In ``make test`` the three planted builds
(``char_second.sh``, ``met1_spacing.sh`` and ``lvtn9.sh``) take turns on
``target/fault``, so each of those scripts ran for 181 to 188 s, and
``vmin_rule.sh`` for 168 s. The run before it, at commit d453279, passed
``make study`` in 479 s but failed ``make test``, because two planted builds
ran on another copy's binary (design review, row 24).

Study code split and the router test
------------------------------------

The clean-clone run of ``.ci/run`` at commit 7abb233, after the study code was
split by job and ``tests/router_first_shape.sh`` joined ``make test``, passed
in 11 min 59 s and 38.9 CPU-minutes:

==============  =========  ============
Step            Wall       CPU
==============  =========  ============
``make study``  463 s      1,476 s
``make test``   254 s      856 s
Whole run       719 s      2,335 s
==============  =========  ============

``tests/router_first_shape.sh`` ran for 45 s there, most of it waiting for
``target/fault`` behind the other planted builds; on its own, on the
development machine with a warm ``target/fault``, it took 22 s wall and 87 s
CPU, for the copy's release test build. ``make test``'s CPU time is 79 s more
than in the run at 305c644. The tables that ``osa tables`` wrote in the run at
7abb233 differ from ``doc/results.md`` (the run at 305c644) only in the name
of the run, and the Liberty that the reworked ``osa char`` built from the
sessions of an earlier ``make study`` was the same, byte for byte, as the one
built before the rework.


Dense cells
-----------

The clean-clone run of ``.ci/run`` at commit 9f5ad4a, after osa_fa_mirror_1
was redrawn at 10.58 x 5.44 um, passed in 12 min 58 s and 38.5 CPU-minutes:

==============  =========  ============
Step            Wall       CPU
==============  =========  ============
``make study``  485 s      1,428 s
``make test``   292 s      880 s
Whole run       778 s      2,309 s
==============  =========  ============

``osa cells`` builds the library in 0.3 s, against 5 s in the plan. The
``spec`` check took 220 s of ``signoff run``. ``tests/dense_mirror.sh`` adds
no simulation and no build of its own: it runs one cargo test of the release
build that ``make test`` has just made, and reports the single-finger case as
a listed miss. ``make test``'s CPU time is 24 s more than in the run at
7abb233. The first clean-clone run of the redrawn cell, at 00dd00c, failed two
scripts: ``tests/char_second.sh``, because at the middle point of the ss
table the same side state now has both the greater delay and the greater
transition, and ``tests/faults/met1_spacing.sh``, because the planted copy's
router did not converge on that floor plan (design review, row 27).

Between the runs at 305c644 and 9f5ad4a the mirror adder's figures in
``doc/results.md`` moved as follows:

=================  ============  ============  ============  ============
Figure             tt, before    tt, after     ss, before    ss, after
=================  ============  ============  ============  ============
CIN to COUT (ns)   259           234           29,800        26,700
CIN to S (ns)      409           455           46,100        51,800
Energy (fJ)        7.70          7.50          7.21          7.01
Area (um2)         72.6          57.6          72.6          57.6
=================  ============  ============  ============  ============

COUT is faster on shorter wires around the majority stage. S is 11 to 12%
slower, because SB now runs on met1 from the sum stage at slot 5 to the S
inverter at slot 40, across most of the upper half.

Edges from rest
---------------

Since every table point became two runs, each from its own operating point,
``osa char`` runs 600 transients a full-adder session instead of 300, each
over about half the time and with at most 500 steps instead of 1,000. The
two builds ran side by side on the 8-core machine, so that both saw the same
load: the binary of 8fd3d75 (one run an edge pair) and the one of ea459e2
(one run an edge, integer overflow checked).

==================  =============  =============
``osa char``        8fd3d75        ea459e2
==================  =============  =============
tt session          201.7 s        202.2 s
ss session          176.7 s        192.7 s
Wall time           201.8 s        202.3 s
CPU time            377.7 s        394.0 s
==================  =============  =============

Runs one after the other on the same machine varied by up to 25%: the same
8fd3d75 binary took 185.8 s and 211.6 s of wall time, so only the side-by-side
pair above is a comparison. Integer overflow checks left ``osa cells`` at 0.26
to 0.30 s for the library (0.27 to 0.31 s before, three runs each), and its
views are byte for byte the same.

The clean-clone run of ``.ci/run`` at commit be5975a passed in 20 min 24 s
and 61.3 CPU-minutes, against 12 min 58 s and 38.5 CPU-minutes at 9f5ad4a:

==============  =========  ============
Step            Wall       CPU
==============  =========  ============
``make study``  575 s      1,742 s
``make test``   647 s      1,933 s
Whole run       1,224 s    3,678 s
==============  =========  ============

``make test`` now waits for ``tests/char_second.sh`` (631 s there, beside
the other scripts) and ``tests/own_binary.sh`` took 184 s.

``tests/char_second.sh`` now characterises a planted copy with the old start
at both corners, which adds one full ``osa char`` of every drawn cell to
``make test`` (5 min 53 s for the whole script, 10.7 CPU-minutes, run by hand
at ea459e2's tree). It grows with the cells: with ten cells drawn it would
cost about as much as the characterisation itself, so it must then be held to
the mirror adder. ``tests/own_binary.sh`` builds the crate twice from
scratch, once in a copy and once in a planted copy, in 66 to 80 s.

The bounded router and floor-plan variants
------------------------------------------

The clean-clone run of ``.ci/run`` at commit aa1d260, with the router's
bounds, notches filled inside the rounds, the floor-plan variants and
``tests/router_bound.sh``, passed in 17 min 37 s and 55.7 CPU-minutes, 23 of
23 scripts:

==============  =========  ============
Step            Wall       CPU
==============  =========  ============
``make study``  482 s      1,456 s
``make test``   574 s      1,885 s
Whole run       1,057 s    3,344 s
==============  =========  ============

``tests/router_bound.sh`` is the script this work adds. Run alone it took
57 s of wall time and 148 s of CPU: three release builds of the crate in a
planted copy (the dependencies are already built in ``target/fault``), and
the subtraction's run with overflow checks off, which reaches its bound on
node expansions after 9.3 s. Inside ``make test`` it took 428 s, most of
it waiting for the lock of ``target/fault`` while the other planted builds
ran; ``make test`` still waits longest for ``tests/char_second.sh`` (560 s).

``osa cells`` took 300, 367 and 405 ms for the library with the binary of
acd693a and 319, 299 and 411 ms with that of 27c3ac9, run one after the other
three times, and the views are byte for byte the same. ``osa cells --search``
on osa_fa_mirror_1 takes 0.29 s, since the committed variant is the first
that passes. A variant that fails at the round limit costs 5 to 6 s on the
mirror adder (5.1 and 5.9 s for the two with three free slots at the break).
