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
