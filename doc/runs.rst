CI runs
=======

Each run below is the whole of ``bash .ci/run`` on a clean clone unless it says otherwise. Wall
times are on 8 cores.

Run A, B and C were CI runs of the first cut (commits 20b01dc, 2f17a75 and 7d8da89), which took
3 min 54 s, 92 s and 105 s of wall time on 8 cores and ended SIGNOFF OPEN on the schematics.

Run D, the whole of ``bash .ci/run`` on a clean clone of commit b4e8ea6 with an empty HOME, failed:
the planted fault bypass_pre_inverter patched only the core's schematic, which bsm868 no longer
simulates, so nothing caught it. The fault now makes the same slip in the layout script.

Run E, the same command on a clean clone of commit ae804eb on 2026-12-25, passed in 3 min 54 s of
wall time on 8 cores (232 s for ``make check``, 13 min 18 s of CPU). It covers the system packages,
the netlists, the GDS, the 119 Python tests, the rule script on the core, the whole sign-off of
bsm868 with 30 mismatch samples and three corners, and the sign-off of bsm_core, with all three
planted faults.

Runs F and G, the same command on clean clones of commits e0613ea and 00a1fa6, passed in 215 s
and 235 s with the same verdicts. Between E and G the carrier bench got a longer time limit, the
crossings, the sweep and the plain-flavour bench came to share one reader of printed figures and
one ngspice runner, and the fault patches were written again against the layout script. Run G's
tables of both configurations are identical to run E's, figure for figure.

Run H, the same command on a clean clone of commit 49752e8 on 2026-12-25, passed in 218 s of wall
time (11 min 52 s of CPU) with 415 Python tests. It is the first run with the model bench, its two
rows and the planted fault c_in_drawn_small, and it ended SIGNOFF PASS for both configurations.
At the precision of the table above its transistor rows read the same as run G's.

Release run R, ``signoff run signoff/bsm868.toml --release`` and ``signoff run
signoff/bsm_core.toml --release`` on a clean clone of commit dc1be10 with an empty HOME, after
``make netlists gds model venv``, on 2026-12-25, came after the datasheet was written and
signoff/pending had emptied. Both ended SIGNOFF PASS, with report.json giving release true, and
the four planted faults were caught again. Between H and dc1be10 only documents, plots made by
the make targets and the pending list changed.

Run I, ``bash .ci/run`` on a clean clone of commit b111ad3 with an empty HOME on 2026-12-25, came
after the plots, the noise estimate, the sizing and the records were made to share one table
reader, the pattern decoder's reflections and one commit stamp. It passed in 186 s of wall time
with 415 Python tests and SIGNOFF PASS for both configurations, and every value signoff recorded
for both is the same as in run H.

Run J, the same command on a clean clone of commit 83c9410 on 2026-12-25, came after the model
bench and the records were made to share one model card and one parameter reader. It passed in
177 s with 412 Python tests (three tests of the records' own copies went with them) and SIGNOFF
PASS for both configurations, again with every value the same as in run H.

Run K, the same command on a clean clone of commit 6d08c34 with an empty HOME on 2026-12-25,
came after MN_M2 became a thick-oxide NMOS gated from VDD, the decoder began to print the depth
and the backscattered difference, the model gained the driver's end states, M2's two halves, the
junctions on G and its power row, and the command benches moved to build/venv/bin/python. It
passed in 5 min 48 s of wall time (345 s for ``make check``, 18 min 37 s of CPU) with 536 Python
tests and SIGNOFF PASS for both configurations, with all four planted faults caught. Its figures
are in the section "Results". Since commit 6d08c34 only documents, signoff/pending and the default
top of ``make record-amplitude`` have changed. Run L, ``bash .ci/run`` on a clean clone of commit
596f358 with an empty HOME on 2026-12-25, passed in 4 min 33 s of wall time (271 s for ``make
check``) with 536 Python tests, SIGNOFF PASS for both configurations and all four planted faults
caught, and printed the new pending rows.

Run M, ``bash .ci/run`` on a clean clone of commit 1c1e351 with an empty HOME on 2026-12-25,
came after M2 was made to feed G through R_FEED with C_FEED on its side, the core was redrawn with
the filter and the guard rings around MN_M2, the wiring on G was cut, the model gained r_feed and
c_feed, the cw bench and its rows cw_depth and cw_settle joined bsm868, and the pattern bench
began to pace its steps in the bursts. It passed in 1111 s of wall time (2208 s of CPU) with 659
Python tests and SIGNOFF PASS for both configurations, with all four planted faults caught. The
machine was also running the carrier sweep, the carrier bit and the crossings, so the wall time
is longer than on an idle machine. Its figures are in the README's section "Results". After it,
only documents, doc/crossings.rst (written by ``make crossings``), the plots made by their make
targets, doc/records.rst and signoff/pending changed.

Run N, ``bash .ci/run`` on a clean clone of commit 2ca75f9 with an empty HOME on 2026-12-25, on
an otherwise idle machine, passed in 593 s of wall time with 659 Python tests, SIGNOFF PASS for
both configurations and all four planted faults caught. Between run M and it only documents,
generated records and plots, and signoff/pending changed.

The project's CI failed on commit 28e00b5 (exit 2 after 633 s), on bsm868, though run N and
two more clean clones here passed. The part of CI's output that could be read did not show
bsm868's failing check. ``bash .ci/run`` under ``env -i`` (only PATH, HOME, PDK_ROOT and
PYTHON_EXE set) on a clean clone of commit 9a22457 also failed, because its planted fault
bypass_pre_inverter ended as a failed build rather than a catch. The cause was a race between
the fault builds in the kit's PCell library, not the environment (Design failures, "The kit's
PCell library races with itself"). It was fixed in commit c0ece08, and it is taken to be CI's
failure too.

Run O, ``bash .ci/run`` under ``env -i`` with an empty HOME on a clean clone of commit c0ece08 on
2026-12-25, on an otherwise idle machine, passed in 605 s of wall time with 660 Python tests,
SIGNOFF PASS for both configurations and all four planted faults caught. Between it and the
documented tree only documents changed.

Run P, ``bash .ci/run`` with an empty HOME on a fresh clone of commit 1077aad (main after the
documents were corrected) on 2026-12-25, passed in 643 s of wall time with 660 Python tests,
SIGNOFF PASS for both configurations and all four planted faults caught. Only this record and
the README's CI section changed after it.

``bash .ci/run`` with an empty HOME on a clean clone of commit a29aa99 (the new bias) on
2026-12-26 failed after 1276 s, on bsm868. The model bench stopped at fast_hot ("driver fit is
poor: 13.7 %"), so three model rows had no value and the planted fault c_in_drawn_small could
catch nothing, and the cw bench ran past its 15-minute limit at every corner, on a machine that
also ran the carrier bit, the carrier sweep and the probe sweep (load average 11 to 13). The fit
was mended (Design failures, "Driver fit lost again at fast_hot"), and the cw bench's limit is
now 20 minutes for its 8.7 to 9.7 CPU minutes.

Run Q, ``bash .ci/run`` with an empty HOME on a clean clone of commit 68c6df0 on 2026-12-26,
passed in 1108 s of wall time with 687 Python tests, SIGNOFF PASS for both configurations and all
five planted faults caught. The machine also ran the carrier bit at both extremes and the probe
sweep, so the wall time is longer than on an idle machine. Only documents and signoff/pending
changed after it.

Run R, ``bash .ci/run`` with an empty HOME on a fresh clone of commit 1bb6072 (main with the
records of the new bias) on 2026-12-26, passed in 785 s of wall time with 687 Python tests,
SIGNOFF PASS for both configurations and all five planted faults caught, while the carrier bit at
fast_hot ran beside it. After it only signoff/pending's cw_depth_aim row, the README and this
record changed.

Run S, ``bash .ci/run`` under ``env -i`` with an empty HOME on a fresh clone of commit 8424555
(the windows of the ripple and rail_shift rows named in the documents) on 2026-12-26, passed in
951 s of wall time with 687 Python tests, SIGNOFF PASS for both configurations and all five
planted faults caught. Only documents changed after it.

Run T, the same command on a fresh clone of commit a206915 (main after run S's documents) on
2026-12-26, passed in 949 s of wall time with 687 Python tests, SIGNOFF PASS for both
configurations and all five planted faults caught. Only this record and the README changed after
it.
