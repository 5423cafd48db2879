==========================
Willow primitives report
==========================

The library draws every transistor primitive as one row of two-finger unit
devices from the kits' own Magic generators; the cascode mirror has two such
rows, the mirror devices below and their cascodes above, in one guard ring. Gate contacts are routed up and
source and drain strips down to horizontal metal 2 tracks, one track per net,
and a net that appears on both sides is joined by a metal 3 column at the left
end of the row. Dummy units at both ends have gate, source and drain on the
body rail, which is tied on both sides to the tap ring of the row's well.

1. Cells
========

Every cell below is built on both kits unless the kit column says otherwise.
Widths are per finger. Mirror and pair units have two fingers, and the
guarded device of a ring has one.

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

The cascode mirror sizes differ by kit. Each cell's bench sets the cascode
gate at a fixed offset from the input, chosen to keep every device saturated
over the corners. On SG13G2 such an offset exists only for NMOS of the
shortest lengths and for PMOS with short cascodes over long mirror devices.
The SKY130 PMOS cells have none at 125 C with a fast PMOS, where the
gate-source voltage of pfet_01v8_lvt is below two saturation voltages.

The smallest sizes are W = 0.42 um with L = 0.26 um (NMOS) and 0.35 um (PMOS)
on SKY130, and W = 0.15 um with L = 0.13 um on SG13G2. Below L = 0.26 um the
SKY130 NMOS generator places every other gate contact under the channel,
which the row layout cannot route, so the library refuses those lengths.

2. Results
==========

The figures below come from ``make test`` on 2026-12-24, which ran
``signoff run`` on signoff/primitives_sky130.toml and
signoff/primitives_sg13g2.toml on the tree of the commit that added this
report. Both ended SIGNOFF OPEN, with only the spec rows of primitives not yet
built left open.

.. list-table:: Sign-off of the primitive cells
   :header-rows: 1

   * - Check
     - SKY130
     - SG13G2
   * - DRC (KLayout deck, and Magic on SKY130)
     - 21 of 21 cells clean
     - 18 of 18 cells clean
   * - LVS
     - 21 of 21 cells match
     - 18 of 18 cells match
   * - Extraction
     - resistance and capacitance
     - resistance and capacitance
   * - mirror_ratio, worst of 8 mirrors at 42 points
     - 0.037 % (ff, -40 C, 1.1 V)
     - 0.027 % (ff, -40 C, 1.1 V)

The mirror_ratio row holds the output drain at the input's voltage and samples
no mismatch, so its error is the drop in the extracted wiring. It is small
because every unit is the same generator cell and the branch currents, 2 to
40 uA, drop little across that wiring.
