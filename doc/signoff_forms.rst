===============================
Willow conveyor sign-off forms
===============================

Each conveyor table has two forms with the same rows and limits. The full
table holds every binding row at seven corners, three temperatures and two
supplies. The short form, which CI runs on every landing, holds 14 single-point
corners on SKY130 and 15 on SG13G2, taken from each row's worst point in run
study-1224c, the points near a limit and the points where the nulling-resistor
fault was caught. Both forms include one file of cells and benches per kit, so
every bench is written once, and until the conveyor layout exists both judge
the schematic. Two own checks tie the short form to the last recorded full
run.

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
     - every binding row at its short corners; offset and iz_ix_gain_mismatch with 40 samples at the two points where the full offset is largest
     - CI (``make test``)

The full table is not run in CI. With 40 samples at every point it has about
2,200 runs per kit, and each run costs its simulation and about a second of
signoff's own preparation, so the two full tables cannot end within CI's 60
minutes on a 2-core machine. It runs with ``make full`` at the end of every
design change, and a release needs both forms to end SIGNOFF PASS.

Note that the locked full rows offset and iz_ix_gain_mismatch name no
corners, and a sampled row without them runs at the typical corner only. Run
full-1224a therefore sampled tt alone, at its six temperatures and supplies,
and held 240 offset runs per kit rather than 1,680. The test
test_full_sampled_rows_cover_every_corner states the seven corners that the
rows' descriptions give, and fails on both kits as a listed miss until the
locked tables name them.

2. Iz/Ix error of the offset bench
==================================

The offset bench now prints the Iz/Ix error of every mismatch sample at
1 kHz, for the row iz_ix_gain_mismatch. After the operating point that gives
the offset, an AC analysis drives 1 A into X through a 0 V source at the pin,
and the figure is (|Iz/Ix| - 1) x 100 %, with both currents read at the
pins, so the share of the current that the 5 kohm load takes does not enter
it. Y and Z stay at mid-supply.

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
with a sigma of 2.37 % on SKY130 and 1.67 % on SG13G2. Run full-1224a gives
2.14 % and 2.10 % on SKY130 at 27 C, 1.1 V and 1.32 V, and 1.58 % and 1.54 %
on SG13G2 (section 3), within the spread that 20 samples leave. The row is
missed on both kits, because the X and Z output devices are not yet sized for
it.

3. Full run full-1224a
======================

Both full tables were run with ``make full FULL_RUN=full-1224a`` on
2026-12-24 on the 8 cores of this machine. The record of each run is in
doc/full_runs, with its values and the digest of its inputs taken before it
started. The SG13G2 run began from a tree with uncommitted edits, none of
which touched an input, so its record names its commit with +changes. The
digest check on the committed tree finds every input of both runs equal. The
report below is generated from the records.

.. include:: full_runs/summary.rst

4. Short runs
=============

Both short configurations were run once with ``signoff run -j 2`` on
2026-12-24 (run short-1224a), on the same inputs as run full-1224a, while that
run used the other six cores. The table gives their times and verdicts.

.. list-table:: Short run short-1224a
   :header-rows: 1

   * - Configuration
     - Wall time (s)
     - CPU time (s)
     - Verdict
   * - ccii_sky130_short
     - 423
     - 831
     - SIGNOFF OPEN
   * - ccii_sg13g2_short
     - 587
     - 955
     - SIGNOFF OPEN

Every figure of the short run at a point that the full run also holds equals
the full figure (section 3). The short offset rows have no such point in run
full-1224a, so they were compared with run study-1224c, which sampled every
process corner with the same seeds. The table below gives both.

.. list-table:: Short offset against study-1224c at the same points
   :header-rows: 1

   * - Kit
     - Point
     - short-1224a (mV)
     - study-1224c (mV)
   * - SKY130
     - fs, 125 C, 1.32 V (fs_hot)
     - -17.57
     - -17.6
   * - SKY130
     - fs, 125 C, 1.1 V (fs_hot_low)
     - -17.11
     - -17.1
   * - SG13G2
     - ff, 125 C, 1.32 V (ff_hot)
     - -11.12
     - -11.1
   * - SG13G2
     - fs, 125 C, 1.32 V (fs_hot)
     - -10.47
     - -10.5

The rows that the short form misses are the rows that the full table misses,
and each is listed in signoff/pending under both configurations.

5. Run times
============

The times below were measured on 2026-12-24 on this 8-core machine. The
2-core runs were pinned with taskset to two cores each, and four such runs
went on at once on disjoint cores, so they shared the caches and memory of the
machine. The CI runs are whole runs of .ci/run on a fresh clone with an empty
HOME. The table gives the wall time of each part in seconds.

.. list-table:: Run times (s)
   :header-rows: 1

   * - Run
     - 8 cores
     - 2 cores
   * - unit tests (pytest, one process)
     - 265
     - 315
   * - primitives_sky130
     - 75
     - 231
   * - primitives_sg13g2
     - 40
     - 142
   * - ccii_sky130_short
     - 112
     - 405
   * - ccii_sg13g2_short
     - 147
     - 473
   * - whole CI run
     - 711
     - 1668
   * - offset bench alone, short form SKY130 (signoff sim)
     -
     - 58
   * - offset bench alone, short form SG13G2 (signoff sim)
     -
     - 99
   * - offset bench alone, full table SKY130 (signoff sim)
     -
     - 409
   * - offset bench alone, full table SG13G2 (signoff sim)
     -
     - 670
   * - full table SKY130 (signoff run)
     - 578
     - 1803
   * - full table SG13G2 (signoff run)
     - 572
     - 2174

The 8-core CI run was made at commit 81d9182 and the 2-core one at commit
dc64065, which differ only in tests and in the digest's comment rule. The
8-core full tables are run full-1224a. The 2-core full tables and offset
benches ran on the inputs of run full-1224a, and their figures were not
recorded. The offset counts include the 0.9 V stretch row offset_0v9, which
samples tt, ss and ff. The whole CI run took 28 minutes on 2 cores, within
the 60 minutes of the specification. The SKY130 and SG13G2 short forms took
6.8 and 7.9 minutes on 2 cores, over the 6 minutes per short configuration
that architecture section 5.6 budgets before extraction; the bench cuts of the
next issue are planned to close this.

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
is enough. On the records of run full-1224a the digest check finds nothing
stale, and the coverage check finds the eight gaps that signoff/pending lists:
the worst points of iz_ix_gain, startup_slow and startup_fast on SKY130 and of
iz_ix_gain on SG13G2, each far inside its limits, and the worst points of the
sampled rows, which run full-1224a has at tt alone.
