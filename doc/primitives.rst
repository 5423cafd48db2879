==========================
Willow primitives report
==========================

The library draws every transistor primitive as rows of two-finger unit
devices from the kits' own Magic generators, inside the tap ring of the
devices' well. Gate contacts are routed up and source and drain strips down to
horizontal metal 2 tracks, one track per net, and a net with more than one
track is joined by a metal 3 column at the left end of the rows. Dummy units
at both ends of every row have gate, source and drain on the body rail, which
is tied on both sides to the tap ring. Resistors and MiM capacitors are kit
generator cells placed as arrays with dummy units and a substrate tap ring.

1. Cells
========

Every cell below is built on both kits unless the kit column says otherwise.
Widths are per finger. Mirror, cascode, pair and follower units have two
fingers, and the guarded device of a ring has one. For the arrays, W and L
are those of one unit. Pairs are PMOS unless the primitive column says NMOS.

.. list-table:: Primitive cells
   :header-rows: 1

   * - Cell
     - Primitive
     - W (um)
     - L (um)
     - Ratio or pattern
     - Kit
   * - mirror_n_w2_l1_x1, mirror_p_w2_l1_x1
     - mirror
     - 2
     - 1
     - 1:1, one reference unit
     - both
   * - mirror_n_w4_l2_x2, mirror_p_w4_l2_x2
     - mirror
     - 4
     - 2
     - 1:2, one reference unit
     - both
   * - mirror_n_w1_l0p5_x4, mirror_p_w1_l0p5_x4
     - mirror
     - 1
     - 0.5
     - 1:4, two reference units
     - both
   * - mirror_n_min_x2, mirror_p_min_x2
     - mirror
     - smallest
     - smallest
     - 1:2, one reference unit
     - both
   * - mirror_n_w2_l1_x4_degenerated
     - mirror, degenerated
     - 2
     - 1
     - 1:4, one reference unit
     - both
   * - mirror_n_w1_l2_x8_degenerated
     - mirror, degenerated
     - 1
     - 2
     - 1:8, one reference unit
     - both
   * - cascode_n_w2_l1_x1
     - cascode_mirror
     - 2
     - 1
     - 1:1, one reference unit
     - SKY130
   * - cascode_n_w4_l2_x2
     - cascode_mirror
     - 4
     - 2
     - 1:2, one reference unit
     - SKY130
   * - cascode_n_w1_l0p5_x4
     - cascode_mirror
     - 1
     - 0.5
     - 1:4, two reference units
     - SKY130
   * - cascode_n_w1_l0p13_x1
     - cascode_mirror
     - 1
     - 0.13
     - 1:1, one reference unit
     - SG13G2
   * - cascode_n_w1_l0p18_x2
     - cascode_mirror
     - 1
     - 0.18
     - 1:2, one reference unit
     - SG13G2
   * - cascode_n_w0p5_l0p13_x4
     - cascode_mirror
     - 0.5
     - 0.13
     - 1:4, two reference units
     - SG13G2
   * - cascode_p_w2_l1_c0p5_x1
     - cascode_mirror
     - 2
     - 1, cascodes 0.5
     - 1:1, one reference unit
     - both
   * - cascode_p_w4_l2_c0p5_x2
     - cascode_mirror
     - 4
     - 2, cascodes 0.5
     - 1:2, one reference unit
     - both
   * - cascode_p_w1_l0p5_c0p35_x4
     - cascode_mirror
     - 1
     - 0.5, cascodes 0.35
     - 1:4, two reference units
     - SKY130
   * - cascode_p_w1_l0p5_c0p13_x4
     - cascode_mirror
     - 1
     - 0.5, cascodes 0.13
     - 1:4, two reference units
     - SG13G2
   * - cascode_n_min_x2, cascode_p_min_x2
     - cascode_mirror
     - smallest
     - smallest
     - 1:2, one reference unit
     - both
   * - pair_w2_l1_u2, pair_w1_l2_u2
     - diff_pair
     - 2 and 1
     - 1 and 2
     - ABBA
     - both
   * - pair_w4_l1_u4
     - diff_pair
     - 4
     - 1
     - ABBAABBA
     - both
   * - pair_min_u2
     - diff_pair
     - smallest
     - smallest
     - ABBA
     - both
   * - pair_n_w2_l1_u2
     - diff_pair, NMOS
     - 2
     - 1
     - ABBA
     - both
   * - pair_n_w4_l2_u4
     - diff_pair, NMOS
     - 4
     - 2
     - ABBAABBA
     - both
   * - pair_n_min_u2
     - diff_pair, NMOS
     - smallest
     - smallest
     - ABBA
     - both
   * - ring_p_*, ring_n_* (10 x 10, 16 x 8, 24 x 12 um)
     - guard_ring
     - 1
     - 0.5
     - one guarded device
     - both
   * - ring_dnw_* (16 x 16, 20 x 16, 28 x 20 um)
     - guard_ring
     - 1
     - 0.5
     - one device in the pocket
     - SKY130
   * - ring_n_w0p42_l20 (27 x 7 um)
     - guard_ring
     - 0.42
     - 20
     - one guarded PMOS
     - both
   * - ring_p_w10_l1 (7 x 17 um)
     - guard_ring
     - 10
     - 1
     - one guarded NMOS
     - both
   * - ring_p_w1_l8 (14 x 8 um)
     - guard_ring
     - 1
     - 8
     - one guarded NMOS
     - both
   * - shifter_w4_l1_u2
     - level_shifter
     - 4
     - 1
     - 2 units per follower, 3 uA
     - both
   * - shifter_w2_l2_u4
     - level_shifter
     - 2
     - 2
     - 4 units per follower, 3 uA
     - both
   * - shifter_w1_l0p5_u2
     - level_shifter
     - 1
     - 0.5
     - 2 units per follower, 3 uA
     - both
   * - shifter_min_u2
     - level_shifter
     - smallest
     - smallest
     - 2 units per follower, 3 uA
     - both
   * - res_s_l10_x8
     - resistor_array
     - smallest
     - 10
     - 8 units in series, tap M after 4
     - both
   * - res_s_l4_x4
     - resistor_array
     - smallest
     - 4
     - 4 units in series, tap M after 2
     - both
   * - res_p_l2_x4
     - resistor_array
     - smallest
     - 2
     - 4 units in parallel
     - both
   * - res_p_l5_x2
     - resistor_array
     - smallest
     - 5
     - 2 units in parallel
     - both
   * - mim_w10_a4b4
     - mim_array
     - 10
     - 10
     - rows ABBA of two units, A:B = 4:4
     - both
   * - mim_w5_a2b4
     - mim_array
     - 5
     - 5
     - rows BAB of two units, A:B = 2:4
     - both
   * - mim_w15_a2b2
     - mim_array
     - 15
     - 15
     - rows ABBA of one unit, A:B = 2:2
     - both

The smallest sizes are W = 0.42 um with L = 0.26 um (NMOS) and 0.35 um (PMOS)
on SKY130, and W = 0.15 um with L = 0.13 um on SG13G2. Below L = 0.26 um the
SKY130 NMOS generator places every other gate contact under the channel,
which the row layout cannot route, so the library refuses those lengths.

A degenerated mirror has a fourth port S, placed before the rail. The sources
of its output units are on S, for an external degenerating resistor such as
that of a beta multiplier, while the reference units and the dummies keep
theirs on the rail. S has its own metal 2 track below the row. The primitives
bench ties S to the rail, so the mirror_ratio row judges these cells as it
judges the other mirrors.

An NMOS pair has the same ABBA pattern, ports and track order as a PMOS pair,
with the rail VSS in place of VDD and a substrate tap ring in place of the
n-well ring. It has no bench part, as the PMOS pairs have none.

A guard ring cell holds one device of any size that the kit's minimum allows,
a PMOS in an n ring and an NMOS in a p or deep n-well ring, so that a block
can place single guarded devices. The generator refuses an outer size that
cannot hold the device and its tracks. The sizes of the three guard rings
with their own device sizes are the smallest whole micrometres that hold the
device on both kits. A device of 20 um length needs a ring about 26 um wide.

A cascode mirror has two matched rows in one ring, the mirror devices below
and their cascodes above, with the same unit pattern. The cascode gate VB
comes from outside. Its sizes differ by kit, and on both kits the PMOS cells
but the smallest have a cascode shorter than the mirror device, because the
headroom of a low-voltage cascode is the mirror device's gate-source voltage,
which must hold both saturation voltages.

A level shifter holds two NMOS source followers and their sinks, which mirror
the current into IBN 1:1 in a row ordered A B R R B A with dummies. On SKY130
each follower is split over two deep n-well pockets, placed A B B A. The four
pockets share their n-well walls and one deep n-well, tied to VDD, and each
pocket's p+ ring, dummies and follower body are on that follower's source.
The sinks sit in the substrate below the pockets, and a channel of metal 2
buses between them joins the pockets and the sinks. On SG13G2 the followers
sit in the substrate in one row, A B B A with dummies on VSS, above the sink
row in the same ring.

A resistor array is one row of straight unit resistors, res_xhigh_po of
0.69 um width on SKY130 and rppd of 0.5 um width on SG13G2, with one dummy
unit at each end, inside a substrate tap ring. A series string joins
neighbouring units on metal 1 alternately at the top and the bottom ends, and
has the terminals A, M (the middle tap) and B. A parallel group joins all top
ends to A and all bottom ends to B. The dummies have both ends strapped to the
tap ring (VSS). On SG13G2 the EXTBlock layer, which Magic does not write, is
added to the GDS over the units.

A MiM array has units of cap_mim_m3_1 (SKY130) or cap_cmim (SG13G2). Each
active row belongs to one section, and the rows are placed as a palindrome,
so each section's centroid is the array centre. Every top plate is tied by one
stub to its section's track under its row, on metal 4 (SKY130) or TopMetal1
(SG13G2), and the bottom plates share one sheet of metal 3 (SKY130) or Metal5
(SG13G2), port BOT. A ring of dummy units surrounds the active rows with both
plates on VSS, on its own bottom plate metal tied to the substrate tap ring.
Dummy plates on BOT would add capacitance only to the section in the outer
rows.

2. Stated values
================

Each generator of a level shifter, resistor array or MiM array states the
nominal value that its bench row is judged against, in the header of the
rendered netlist. A follower's shift is simulated on the schematic at tt,
27 C, VDD = 1.2 V, with its input at 1.05 V and 3 uA into IBN. A resistor
value is one unit simulated with the kit's model at tt, 27 C and 0.1 V, times
the connection's unit count. A MiM section's value is its unit count times
the model card's unit capacitance at tt.

The stated shifts are listed below in volts.

.. list-table:: Stated shifts of the level shifters (V)
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - shifter_w4_l1_u2
     - 0.569
     - 0.304
   * - shifter_w2_l2_u4
     - 0.586
     - 0.322
   * - shifter_w1_l0p5_u2
     - 0.646
     - 0.373
   * - shifter_min_u2
     - 0.640
     - 0.538

The stated resistor values are listed below in kilohms.

.. list-table:: Stated values of the resistor arrays (kohm)
   :header-rows: 1

   * - Cell
     - Connection
     - SKY130
     - SG13G2
   * - res_s_l10_x8
     - A-M and M-B; A-B
     - 126.17; 252.34
     - 20.873; 41.745
   * - res_s_l4_x4
     - A-M and M-B; A-B
     - 25.230; 50.460
     - 4.3425; 8.6850
   * - res_p_l2_x4
     - A-B
     - 1.5764
     - 0.28891
   * - res_p_l5_x2
     - A-B
     - 7.8849
     - 1.3395

3. Results
==========

The figures below come from one CI run of commit 930f746: ``.ci/run`` on a
fresh clone with an empty HOME, held to 2 cores with taskset, on 2026-12-24.
It ran ``signoff run`` on signoff/primitives_sky130.toml and
signoff/primitives_sg13g2.toml on the extracted netlists with resistance and
capacitance, and both ended SIGNOFF PASS. The primitives bench samples no
mismatch, so the mirror and capacitor errors are those of the extracted
wiring.

.. list-table:: Sign-off of the primitive cells
   :header-rows: 1

   * - Check or row
     - SKY130
     - SG13G2
   * - DRC (KLayout deck, and Magic on SKY130)
     - 40 of 40 cells clean
     - 37 of 37 cells clean
   * - LVS
     - 40 of 40 cells match
     - 37 of 37 cells match
   * - mirror_ratio (limit +/-1.5 %), 16 mirrors at 42 points
     - -0.035 to +0.037 %
     - -0.219 to +0.035 %
   * - shifter_gain (at least 0.75), 8 followers at 42 points
     - 0.9654 (fs, -40 C, 1.1 V)
     - 0.8364 (ff, 125 C, 1.1 V)
   * - resistor_value (limit +/-2 %), 8 connections at tt
     - -0.44 to +0.30 %
     - +0.23 to +1.24 %
   * - capacitor_ratio (limit +/-1 %), 6 sections at tt
     - -0.022 to +0.044 %
     - -0.051 to +0.051 %
   * - faults (a removed pair dummy, a ring gap)
     - both caught
     - both caught
   * - wall time of the configuration
     - 175 s
     - 109 s

The whole ``make test`` of that run took 487 s, of which the unit tests took
122 s. The figures of every cell are listed in section 6.

The degenerated mirrors, NMOS pairs and guard rings with their own device
sizes were added after that run. Both configurations with these cells, 48
cells on SKY130 and 45 on SG13G2, were run whole with ``signoff run -j 2`` on
commit 3f356e7 on 2026-12-24, and both ended SIGNOFF PASS, in 225 s and 136 s.
Every new cell was DRC clean and matched in LVS. The degenerated mirrors'
mirror_ratio figures, with S on the rail, are listed below in percent.

.. list-table:: mirror_ratio of the degenerated mirrors at 42 points (%)
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - mirror_n_w2_l1_x4_degenerated
     - -0.091 to -0.065
     - -0.077 to -0.048
   * - mirror_n_w1_l2_x8_degenerated
     - -0.176 to -0.125
     - -0.144 to -0.088

The other bench figures of that run equal those in the table above, except that
the SKY130 mirror_ratio range now reaches -0.176 %, from the 1:8 cell.

The SG13G2 resistor errors are all positive and largest for the shortest
units (+1.24 % for res_p_l2_x4, 289 ohm stated). Magic's extraction adds about
15 ohm at each end contact, while the kit's model, with postsim=1 as the
extracted netlist instantiates it, takes only about 9 ohm off its own end
resistance.
A parallel group of rppd units shorter than about 1 um would pass +2 %.

The capacitor_ratio row judges the sections against each other. Their
absolute capacitance is above the stated value because the measurement
includes the wiring. The table below gives the section capacitances from a
second ngspice run of that CI run's tt deck and extracted netlists, with each
section's capacitance printed.

.. list-table:: MiM section capacitance, measured and stated (fF)
   :header-rows: 1

   * - Cell, section
     - SKY130 measured
     - SKY130 stated
     - SG13G2 measured
     - SG13G2 stated
   * - mim_w10_a4b4, A
     - 871.3
     - 824.2
     - 626.3
     - 606.4
   * - mim_w10_a4b4, B
     - 871.7
     - 824.2
     - 626.9
     - 606.4
   * - mim_w5_a2b4, A
     - 114.1
     - 106.1
     - 82.7
     - 76.6
   * - mim_w5_a2b4, B
     - 228.1
     - 212.2
     - 165.5
     - 153.2
   * - mim_w15_a2b2, A
     - 964.0
     - 918.1
     - 691.5
     - 679.8
   * - mim_w15_a2b2, B
     - 964.3
     - 918.1
     - 691.9
     - 679.8

4. Own layout rule checks
=========================

The package willow.checks reads each built GDS with klayout.db, finds every
gate finger as poly over diffusion, and traces its gate, source and drain nets
through the contact, metal and via stack. A finger whose three terminals are
on one net is a dummy. A check that cannot read its file, finds no top cell or
lacks the layers it needs fails, as does a rule that finds nothing to judge.

The rules and the cells they run on are listed below.

.. list-table:: Own layout rules
   :header-rows: 1

   * - Rule
     - Requirement
     - Cells
   * - pair_dummies
     - the first and last finger of every row of two or more fingers are
       dummies; a row ends where a tap lies between two fingers
     - mirrors, cascode mirrors, pairs and level shifters
   * - guard_ring
     - every transistor's diffusion lies in a hole of the merged tap of its
       body type (p+ for NMOS, n+ for PMOS); on SKY130 every deep n-well
       pocket has a closed n+ tap ring around its transistors
     - every transistor cell
   * - pocket_ties
     - in every SKY130 deep n-well pocket the p+ ring and every dummy are on
       the net of one terminal of each follower finger, the other terminal is
       on another net, the pocket holds a follower, and the ring is not on the
       substrate tie's net
     - level shifters on SKY130
   * - sg13g2_lu_b
     - every point of N+ Activ outside NWell lies within 20 um of a pSD
       substrate tie (LU.b), measured against a circle
     - every SG13G2 cell
   * - sg13g2_wide_metal
     - the spacings beside wide lines: M1.e, M1.f, M2.e to M5.e, M2.f to M5.f
       and TM2.bR, each with its width and parallel-run conditions
     - every SG13G2 cell

``make test`` runs every rule on every built cell that the catalog lists for
it. In the CI run of section 3 it made 189 rule runs on 70 cells of both kits
in 2.6 s and found no violation. The planted faults of a removed pair dummy
and a ring gap are caught by these checks on both kits.

The tests of the two SG13G2 rules draw cases just inside and just past each
limit and run the kit's own KLayout deck on the same layouts. The verdicts
agree on every case but two LU.b cases, where the kit's deck is more lenient
than the rule as written. The deck passes a whole N+ area once any part of it
lies within reach of a tie, so an area that straddles 20 um passes, and it
grows the ties by an octagon, which reaches up to 21.65 um between its axes
and diagonals. The own check keeps the rule as written, and its tests state
both differences.

5. Known limits
===============

The cascode mirror's bench sets VB at a fixed offset from V(IN), chosen from
an offset sweep on the schematics so that every mirror and cascode finger is
saturated. With IN on the mirror gate, every finger is saturated only if the
mirror device's gate-source voltage holds both saturation voltages. At 125 C
with a fast PMOS the SKY130 pfet_01v8_lvt falls short at any VB, and so does
the smallest SG13G2 PMOS cell. The unit test of saturation at ff and fs,
125 C, run with ``pytest --runxfail`` on 2026-12-24 so that it prints the
failure of each listed miss, found the cells below out of saturation. They
are listed as misses in signoff/pending. The mirror_ratio row still holds,
because it holds OUT at V(IN), where both branches are alike.

.. list-table:: Cascode mirrors out of saturation at 125 C
   :header-rows: 1

   * - Cell
     - Kit
     - Worst shortfall
   * - cascode_p_w2_l1_c0p5_x1
     - SKY130
     - 55 mV at ff
   * - cascode_p_w4_l2_c0p5_x2
     - SKY130
     - 37 mV at fs
   * - cascode_p_w1_l0p5_c0p35_x4
     - SKY130
     - 173 mV at ff
   * - cascode_p_min_x2
     - SKY130
     - 280 mV at ff
   * - cascode_p_min_x2
     - SG13G2
     - 2 mV at ff

A level shift between IN and the mirror gate, or a higher current density in
the mirror device, would widen the headroom. The conveyor's folded-cascode
mirror is a PMOS low-voltage cascode, so its sizing must answer this.

6. Figures of every cell
========================

The tables below are generated from the run of section 3 by
``python3 -m willow.report``. Each gives, for every cell of a row, the least
and greatest figure over the row's points and where each occurred.

.. include:: primitives_results.rst
