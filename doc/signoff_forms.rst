===============================
Willow conveyor sign-off forms
===============================

Each conveyor table has two forms with the same rows and limits. The full
table holds every binding row at seven corners, three temperatures and two
supplies. The short form, which CI runs on every landing, holds 17 single-point
corners on SKY130 and 16 on SG13G2, taken from each row's worst point in run
study-1224c, the points near a limit, the points where the nulling-resistor
fault was caught and the worst points of run full-1224a that those missed.
Every row of the short form names its corners, so a corner added for one
row's worst point runs that row alone. Both forms include one file of cells
and benches per kit, so every bench is written once. Both SG13G2 forms judge
the extracted netlist of the ccii_top layout, and both SKY130 forms the
schematic until its layout exists. Two own checks tie the short form to the
last recorded full run.

1. Configurations
=================

The four conveyor configurations are listed below.

.. list-table:: Conveyor configurations
   :header-rows: 1
   :widths: 26 44 14

   * - Configuration
     - Points
     - Where it runs
   * - signoff/ccii_sky130.toml, ccii_sg13g2.toml
     - every binding row at 42 points; the sampled rows with 40 samples at each point they run
     - ``make full``
   * - signoff/ccii_sky130_short.toml, ccii_sg13g2_short.toml
     - every binding row at its short corners; offset and iz_ix_gain_mismatch with 40 samples at two points where the study's offset is largest
     - CI (``make test``)

The full table is not run in CI. With 40 samples at each of the 42 points of
offset and iz_ix_gain_mismatch it has 2,200 runs per kit (2,040 of them in the
offset bench, with the 0.9 V stretch row), so the two full tables cannot end
within CI's 60 minutes on a 2-core machine. It runs with ``make full`` at the
end of every design change, and a release needs both forms to end SIGNOFF
PASS.

2. Iz/Ix error of the offset bench
==================================

The offset bench now prints the Iz/Ix error of every mismatch sample at
1 kHz, for the row iz_ix_gain_mismatch. An AC analysis drives 1 A into X
through a 0 V source at the pin, and the figure is (|Iz/Ix| - 1) x 100 %,
with both currents read at the pins, so the share of the current that the
5 kohm load takes does not enter it. Y and Z stay at mid-supply. Since run
full-1225a the offset is read from the operating point that this AC analysis
solves and keeps (ngspice's keepopinfo), in place of an operating point
analysis of its own before it (section 7).

The figure was compared with a second simulation of another kind, two DC
operating points of the same mismatch sample with +1 uA and -1 uA into X,
from which the ratio of the current steps gives the gain. The table gives
both for seed 3 at tt, 27 C, 1.2 V, from the runs of tests/test_offset_bench.py
on 2026-12-24, which holds them to 0.01 percentage points.

.. list-table:: Iz/Ix error of one mismatch sample, two methods
   :header-rows: 1

   * - Kit
     - Offset bench, AC at 1 kHz (%)
     - DC increment (%)
   * - SKY130
     - 0.784448
     - 0.784373
   * - SG13G2
     - -0.236902
     - -0.236920

A review run had measured the gain error over 20 samples at tt, 27 C, 1.2 V
with a sigma of 2.37 % on SKY130 and 1.67 % on SG13G2. Run full-1224f gives
2.14 % and 2.10 % on SKY130 at tt, 27 C, 1.1 V and 1.32 V, and 1.58 % and
1.54 % on SG13G2 (section 3), within the spread that 20 samples leave. Over
all 42 points the sigma is 1.55 to 2.66 % on SKY130 and 1.00 to 2.20 % on
SG13G2, largest at -40 C, and the mean stays within 0.4 %. The row is missed
at every point on both kits, because the X and Z output devices are not yet
sized for it.

3. Full runs
============

The SG13G2 table has been judged on the extracted netlist of the ccii_top
layout (Willow ccii_top layout report) since 2026-12-25. Three full runs of
it were made with ``make full FULL=ccii_sg13g2``: run full-1225c in the
working tree at commit 6a883d2 with uncommitted changes, as its record says,
and runs full-1225d and full-1225e each from a fresh clone in a bare
environment (env -i) with single-threaded ngspice. Run full-1225c ended
SIGNOFF FAIL: the slow start-up ramp stopped with a time step too small at
sf, -40 C, 1.1 V, so neither start-up row had a value there. The start-up
deck then took a longest step of 2 us on the slow ramp. Run full-1225d, on
the inputs of commit f3d9b82, met both start-up rows at all 42 points, and
ended SIGNOFF FAIL only because signoff/pending still held the two start-up
rows that nothing failed under any more. Run full-1225e, from commit 230da3c
with those rows removed and the same input digest as full-1225d, ended
SIGNOFF OPEN on the three rows that signoff/pending lists with their
extracted figures (vx_vy_bandwidth, iz_ix_peaking, iz_ix_gain_mismatch). Its
records are in doc/full_runs, and those of run full-1225c in
doc/full_runs/full-1225c. Outside the start-up rows every value of run
full-1225e is within 0.08 % of run full-1225c. The two spec halves of the
layout faults run in the full form with --release only (section 5); its
LVS fault ran and passed in all three runs.

.. list-table:: SG13G2 full runs on the extracted netlist
   :header-rows: 1

   * - Run
     - Cores
     - Wall time (s)
     - CPU time (s)
     - Verdict
   * - full-1225c
     - 8
     - 1,320
     - 10,161
     - SIGNOFF FAIL
   * - full-1225d
     - 6, while a CI run used the other 2
     - 2,182
     - 12,869
     - SIGNOFF FAIL (pending rows no longer needed)
   * - full-1225e
     - 8, nothing else running
     - 1,408
     - 10,982
     - SIGNOFF OPEN

The full table on the extracted netlist stays within the 40 minutes per kit
on 8 cores that architecture section 5.6 allows. Run full-1225a, made on
2026-12-25 with ``make full FULL_RUN=full-1225a`` on the 8 cores of this
machine, with nothing else running, from commit debe90f, after the benches
were made cheaper
(Willow conveyor sizing study, section 9). Its report is generated below from
the records. Every row of both tables moved from run full-1224f by at most
1 %, 0.05 dB of peaking or 0.5 mV of offset, but for the four headroom rows,
which moved by up to 1.8 mV, less than the 2 mV step of the ramp near the
rails; doc/full_runs/comparison.rst gives every row of both runs and the
study's section 9 the reason. The rest of this section is the report of run
full-1224f.

.. list-table:: Full runs on 8 cores
   :header-rows: 1

   * - Configuration
     - Run
     - Wall time (s)
     - CPU time (s)
   * - ccii_sky130
     - full-1224f
     - 806
     - 6,324
   * - ccii_sky130
     - full-1225a
     - 348
     - 2,685
   * - ccii_sg13g2
     - full-1224f
     - 961
     - 7,564
   * - ccii_sg13g2
     - full-1225a
     - 398
     - 3,082

Both full tables of run full-1224f were run with ``make full FULL_RUN=full-1224f`` on
2026-12-24 on the 8 cores of this machine, after the lock had named all seven
corners in the sampled rows. The record of each run, with its values and
the digest of its inputs taken before it started, is kept in
doc/full_runs/full-1224f. Both runs began from a tree with uncommitted edits,
so their records name the commit with +changes, and the digest check on the
committed tree found every input of both runs equal.

The table gives the time of each full table and the offset bench's share of
it. The share is that bench's part of the summed ngspice time of all runs of
the table, read from the times at which each run's deck and log were written.

.. list-table:: Full run full-1224f on 8 cores
   :header-rows: 1

   * - Configuration
     - Runs
     - Wall time (s)
     - CPU time (s)
     - Offset bench share
   * - ccii_sky130
     - 2,200
     - 806
     - 6,324
     - 50 %
   * - ccii_sg13g2
     - 2,200
     - 961
     - 7,564
     - 58 %

Run full-1224a, which sampled tt alone, took 578 s and 572 s. Every value of
run full-1224f at a point that run full-1224a also holds is the same to 0.1 %
or 0.001 in the row's unit. Runs full-1224b to full-1224e were not recorded
(section 7). One stretch point gave no value: on SG13G2 the startup bench at
tt, -40 C, 0.9 V stopped with a timestep too small, so the stretch rows
startup_slow_0v9 and startup_fast_0v9 are not measured there, as in run
full-1224a. The startup bench was not changed in this run, nor in run
full-1225a, which lost the same point.

The sampled rows now hold 1,680 samples per row and kit. SKY130 misses the
offset at 8 of 42 points, all at 125 C but fs, 27 C, 1.1 V, and worst at
fs, 125 C, 1.32 V (-17.58 mV, a mean of -6.15 mV and a sigma of 3.81 mV).
SG13G2 meets it at every point, with its worst at ff_highrc, 125 C, 1.32 V
(-11.46 mV). Both kits miss iz_ix_gain_mismatch at every point (section 2).

.. include:: full_runs/summary.rst

4. Short runs
=============

Run short-1225d is the pair of short configurations that CI ran on a fresh
clone of commit f3d9b82 on 2026-12-25, pinned to two cores while run
full-1225d used the six others; from it on, the SG13G2 short form judges the
extracted netlist and runs the three layout faults (signoff printed 52 s
for drc, lvs and pex together, 865 s for spec and 307 s for faults; spec and
faults alone add up to its 1,173 s of wall time, so the first three are not
in addition to them). Its values are in
doc/full_runs/short-1225d, and at the points that run full-1225e shares with
it they are within 0.034 % of the full figures. Both short configurations
were run once with ``signoff run -j 2`` on
2026-12-25 (run short-1225a), on the inputs of run full-1225a, each pinned
with taskset to two cores of its own while nothing else ran, and before that
on 2026-12-24 (run short-1224b), on the inputs of run full-1224f, each pinned
to two cores while the unit tests used four others. The table gives their
times and verdicts.

.. list-table:: Short runs on 2 cores
   :header-rows: 1

   * - Configuration
     - Run
     - Corners
     - Wall time (s)
     - CPU time (s)
     - Verdict
   * - ccii_sky130_short
     - short-1224b
     - 17
     - 427
     - 847
     - SIGNOFF OPEN
   * - ccii_sky130_short
     - short-1225a
     - 17
     - 123
     - 237
     - SIGNOFF OPEN
   * - ccii_sg13g2_short
     - short-1224b
     - 16
     - 498
     - 989
     - SIGNOFF OPEN
   * - ccii_sg13g2_short
     - short-1225a
     - 16
     - 160
     - 310
     - SIGNOFF OPEN
   * - ccii_sky130_short
     - short-1225d
     - 17
     - 197
     - 385
     - SIGNOFF OPEN
   * - ccii_sg13g2_short
     - short-1225d
     - 16
     - 1,173
     - 2,112
     - SIGNOFF OPEN

Every figure of short runs short-1224b and short-1225a at a point that
their full run also holds equals the full figure (section 3), and since run
full-1224f this includes the short offset points; run short-1225d is within
0.034 % of run full-1225e, as above, and equals run full-1225b on SKY130. The
corners that the locked tables added for one row each gave the figures below
in runs short-1224b and short-1225a, which are the worst values of run
full-1224a at the same points.

.. list-table:: Corners added for one row
   :header-rows: 1

   * - Kit
     - Corner
     - Row
     - short-1224b and short-1225a
   * - SKY130
     - ss_lowrc, -40 C, 1.1 V (ss_lowrc_cold_low)
     - iz_ix_gain
     - 0.99927
   * - SKY130
     - ff_highrc, 125 C, 1.1 V (ff_highrc_hot_low)
     - startup_slow
     - 0.999996
   * - SKY130
     - ff_highrc, -40 C, 1.32 V (ff_highrc_cold)
     - startup_fast
     - 1.00125
   * - SG13G2
     - ff_highrc, -40 C, 1.32 V (ff_highrc_cold)
     - iz_ix_gain
     - 1.00057

The rows that the short form misses are the rows that the full table misses,
and each is listed in signoff/pending under both configurations.

5. Run times
============

Since the SG13G2 short form judges the extracted netlist, two whole runs of
.ci/run were made on 2026-12-25 on fresh clones with an empty HOME and a bare
environment (env -i): one of commit 72ab0b8 pinned with taskset to two cores
while nothing else ran, one of commit 74a2383, which differs from it only in
a test helper, on all 8 cores of this machine. Both passed. The table gives
each part's wall time in seconds.

.. list-table:: CI runs at commits 72ab0b8 (2 cores) and 74a2383 (8 cores), s
   :header-rows: 1

   * - Part
     - 2 cores
     - 8 cores
   * - unit tests (pytest-xdist, one process per core; 1,114 passed, 7 xfailed)
     - 682
     - 148
   * - primitives_sky130
     - 194
     - 78
   * - primitives_sg13g2
     - 117
     - 39
   * - ccii_sky130_short (schematic)
     - 172
     - 53
   * - ccii_sg13g2_short (extracted)
     - 1,083
     - 442
   * - whole CI run
     - 2,402
     - 872

The whole CI run took 40.0 minutes on 2 cores, within the 60 minutes of the
specification. The SG13G2 short form takes 18.1 minutes of it, over the 12
minutes per short configuration after extraction that architecture section
5.6 budgets. Signoff printed 44 s for its DRC, LVS and extraction together,
775 s for its spec and 307 s for its three faults, and the last two add up to
its wall time (signoff runs every row of the form once more on one core
before the two spec faults, and then each patched copy). The spec's ngspice
time, summed from its run folders with ``python3 -m willow.study.bench_cost
--slowest``, was 371 s in the ccii bench (17 runs), 337 s in the start-up
bench (16 runs, gear integration with a longest step of 2 us on the slow
ramp), 287 s in the reference bench (7 runs of about 41 s), 275 s in the
biquad (4 runs, 115 s at ss_cold) and 178 s in the offset bench (90 runs);
on the schematic the same form took 160 s in all (run short-1225a), with
the start-up deck's former 10 us longest step and trapezoidal integration,
so the time goes to the extracted netlist and to the start-up deck's smaller
steps; how much to each was not measured apart. The unit tests take 682 s on
2 cores against 340 to 454 s before; since then they also run the
unloaded-loop check at nine crossings on both kits and on the extracted
layout, and build and check ccii_top, but their time was not measured test by
test. The runs below are kept as they were measured.

Two whole runs of .ci/run on a fresh clone of commit 900cf62, with an empty
HOME and a bare environment (env -i), were made on 2026-12-25 after the
benches were made cheaper: one pinned with taskset to two cores while nothing
else ran, one on all 8 cores of this machine. Both passed. The table gives
each part's wall time in seconds; the unit tests ran in 2 and in 8
processes.

.. list-table:: CI runs at commit 900cf62 (s)
   :header-rows: 1

   * - Part
     - 2 cores
     - 8 cores
   * - unit tests (pytest-xdist, one process per core)
     - 340
     - 42
   * - primitives_sky130
     - 183
     - 64
   * - primitives_sg13g2
     - 105
     - 35
   * - ccii_sky130_short
     - 112
     - 49
   * - ccii_sg13g2_short
     - 156
     - 60
   * - whole CI run
     - 971
     - 290

The whole CI run took 16.2 minutes on 2 cores, against 24.4 minutes at commit
2813842 (1,466 s: unit tests 432 s in one process, the short forms 336 s and
302 s), within the 35 minutes that the bench cuts aimed at and the 60 of the
specification. Each short form takes under 3 minutes on 2 cores, within the 6
minutes per short configuration that architecture section 5.6 budgets before
extraction. The unit tests gain little from the second process on 2 cores
(340 s against 367 s in one process on another fresh clone, pinned to two
other cores while other runs went on),
because their sweep and bench fixtures already run their simulations two at
a time. The earlier runs below are kept as they were measured.

The times below were measured on 2026-12-24 on this 8-core machine. The
2-core runs were pinned with taskset to two cores each, and other runs went
on at once on the other cores, so they shared the caches and memory of the
machine. The CI run is a whole run of .ci/run on a fresh clone of commit
4bf5cfe with an empty HOME, pinned to two cores while nothing else ran. The
table gives the wall time of each run in seconds.

.. list-table:: Run times (s)
   :header-rows: 1

   * - Run
     - Cores
     - Wall time (s)
     - Source
   * - unit tests (pytest, one process)
     - 2
     - 427
     - CI run at commit 4bf5cfe
   * - primitives_sky130
     - 2
     - 218
     - CI run at commit 4bf5cfe
   * - primitives_sg13g2
     - 2
     - 124
     - CI run at commit 4bf5cfe
   * - ccii_sky130_short
     - 2
     - 401
     - CI run at commit 4bf5cfe
   * - ccii_sg13g2_short
     - 2
     - 403
     - CI run at commit 4bf5cfe
   * - whole CI run
     - 2
     - 1,655
     - CI run at commit 4bf5cfe
   * - ccii_sky130_short
     - 2
     - 427
     - short run short-1224b
   * - ccii_sg13g2_short
     - 2
     - 498
     - short run short-1224b
   * - full table SKY130
     - 8
     - 806
     - full run full-1224f
   * - full table SG13G2
     - 8
     - 961
     - full run full-1224f

The whole CI run took 28 minutes on 2 cores, within the 60 minutes of the
specification. The SKY130 and SG13G2 short forms took 6.7 minutes each in the
CI run and 7.1 and 8.3 minutes in run short-1224b, when other runs shared the
machine, over the 6 minutes per short configuration that architecture section
5.6 budgets before extraction. The bench cuts of the next issue are planned to
close this. A later CI run on a fresh clone of commit edab79f, pinned the
same way, took 1,390 s on 2 cores: unit tests 330 s, primitives_sky130
203 s, primitives_sg13g2 109 s, ccii_sky130_short 340 s and
ccii_sg13g2_short 339 s. Since commit 4bf5cfe only the operating point
generator's netlist reading, its tests and comments of the offset decks
changed, and no bench's analyses, so the 265 s between the two runs does not
come from the change.

6. Checks of the short form
===========================

Both checks run in ``make test`` and read the records in doc/full_runs.

.. list-table:: Own checks of the short form
   :header-rows: 1
   :widths: 14 46 40

   * - Check
     - Method
     - Fails when
   * - digest
     - SHA-256 of the configuration and its included files, the schematic netlist without comments, the bench decks without comments, the post scripts with every willow module they import, and every model, start-up and OSDI file that the corners load, followed through .include and .lib
     - an input differs from the record, unless ``willow:full:stale`` is listed
   * - coverage
     - each binding row's worst value in the recorded run, and each value whose distance to the nearer limit is at most 5 % of the limit (one-sided rows) or of the band between the limits (two-sided rows), against the points at which the short form runs that row
     - such a point is not one of them, unless the gap is listed under ``willow:short:coverage``

Either check also fails when a pending row under its key stands for nothing
that it finds, and when a record, a values file or an input cannot be read.
Where several points share a row's worst value, one of them in the short form
is enough. On the records of runs full-1224f and full-1225a the digest check
finds nothing stale, and the coverage check finds gaps only on the sampled rows, which
signoff/pending lists under ``willow:short:coverage``. On SKY130 the offset
worst point is the short point fs_hot, but three points within 5 % of the
limit are outside the form, and the Iz/Ix worst point (ss, -40 C, 1.1 V) is
too. On SG13G2 the worst points of both rows are at ff_highrc, which the short
offset points (ff_hot, fs_hot) lack, and twelve Iz/Ix points at 125 C lie
within 5 % of the limit. Only the owner of the locked tables moves the short
offset points.

7. Operating point of the offset bench
======================================

Each offset sample begins with a DC solution of the conveyor, and runs
full-1224b to full-1224e showed that the solution search decides whether a
sample runs at all. Signoff voids a run on any ngspice error, even where
ngspice recovered from it. The SKY130 high-ohmic resistor model computes its
voltage coefficient from the square of the voltage across the body, and a
Newton iterate with far more than the supply across one of them overflows
that term. The table gives each form of the search that was run, with what
it lost.

.. list-table:: Operating point searches of the SKY130 offset bench
   :header-rows: 1
   :widths: 10 40 50

   * - Run
     - Search
     - Lost samples
   * - full-1224b
     - nodeset on X, plain Newton, then gmin stepping
     - sf, -40 C, 1.1 V, seed 19: overflow in the reference's resistor, run voided
   * - full-1224c
     - as full-1224b, with nodesets on the reference's gates
     - ss_lowrc, -40 C, 1.32 V, seed 39 and ss, 27 C, 0.9 V, seed 14: the same overflow (run stopped)
   * - full-1224d
     - nodeset on X, gmin stepping from the start
     - tt and ss, 27 C, 1.32 V, seeds 33 and 38: no error, but settled with Iz/Ix near zero and an offset of 111 mV and -654 mV
   * - full-1224e
     - nodesets on every conveyor net from the typical operating point, plain Newton, then gmin stepping
     - ss_lowrc, -40 C, 1.32 V, seed 28: overflow in the nulling resistor during gmin stepping (run stopped)
   * - full-1224f
     - nodesets on every conveyor net, source stepping from the start
     - none on either kit
   * - full-1225a
     - nodesets on every conveyor net, plain Newton, then source stepping, never gmin stepping; one search for both figures
     - none on either kit; 870 of 2,040 SKY130 runs and 758 of 2,040 SG13G2 runs fell back to source stepping

The committed deck uses the last search. ``python3 -m
willow.decks.operating_point`` runs the conveyor at tt, 27 C, 1.2 V without
mismatch and writes the voltage of every net of the conveyor and its
reference into willow/decks/operating_point_KIT.toml, and the deck generator
turns those above mid-supply into nodesets below VDD, so they follow the
supply of each run. Plain Newton starts from there, and where it fails the
sources are stepped up from zero; gmin stepping, whose search met the
overflow in run full-1224e, is switched off (gminsteps=0). The one AC
analysis solves the operating point and keeps it (keepopinfo), and the offset
is read from it, so each sample has one search where it had two, an op
analysis and the AC analysis's own. The SG13G2 bench lost no sample in runs
full-1224d, full-1224f and full-1225a, the three that finished on SG13G2, and
uses the same search.

At the SKY130 offset samples that run full-1224e finished before it was
stopped, run full-1224f differs from it by at most
12 uV of offset and 0.005 percentage points of Iz/Ix error, and from run
full-1224d by at most 8 uV and 0.002 points outside the two samples that run
full-1224d settled wrongly. On SG13G2 it differs from run full-1224d by at
most 6 uV and 0.0003 points. Source stepping raised the wall time of the
SKY130 full table by about a sixth (686 s in run full-1224e, 806 s in run
full-1224f). tests/test_offset_bench.py runs the six samples of
the table through the committed deck and checks that each gives the figures
of its conducting state within 0.01 mV and 0.01 percentage points; it passes
with the search of run full-1225a. Against run full-1224f, the mean plus and
minus three sigma of both sampled rows in run full-1225a moved by at most
8.5 uV of offset and 0.03 % of the Iz/Ix error on SKY130, and 5.3 uV and
0.01 % on SG13G2 (doc/full_runs/comparison.rst); a sample settled in a
state like those of run full-1224d, off by 100 mV or more, would have moved
them by millivolts.
