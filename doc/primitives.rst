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

For a MiM array, W and L are the plate sides of one unit capacitor, drawn by
the kit's generator (cap_mim_m3_1 on SKY130, cap_cmim on SG13G2). Each active
row belongs to one section, and the rows are placed as a palindrome, so each
section's centroid is the array centre. Every top plate is tied by one stub to
its section's track under its row, on metal 4 (SKY130) or TopMetal1 (SG13G2),
and the bottom plates share one sheet of metal 3 (SKY130) or Metal5 (SG13G2),
port BOT. The top plate wiring of a section therefore grows with its unit
count. A ring of dummy units surrounds the active rows with both plates on
VSS, on its own bottom plate metal tied to the substrate tap ring. Dummy
plates on BOT would have added capacitance only to the section in the outer
rows. The generator states each section's nominal value, its unit count times
the model card's unit capacitance at tt, in the netlist header.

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

A resistor array is one row of straight unit resistors, res_xhigh_po of
0.69 um width on SKY130 and rppd of 0.5 um width on SG13G2, with one dummy
unit at each end, inside a substrate tap ring. A series string joins
neighbouring units on metal 1 alternately at the top and the bottom ends, and
has the terminals A, M (the middle tap) and B. A parallel group joins all top
ends to A and all bottom ends to B. The dummies have both ends strapped to the
tap ring (VSS). On SG13G2 the EXTBlock layer, which Magic does not write, is
added to the GDS over the units. The generator states the value between each
pair of terminals from one unit simulated with the kit's model at tt, 27 C and
0.1 V, and writes these values into the schematic's header.

The stated values are listed below in kilohms.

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

3. Own layout rule checks
=========================

The package willow.checks reads each built GDS with klayout.db, finds every
gate finger as poly over diffusion, and traces its gate, source and drain nets
through the contact, metal and via stack. A finger whose three terminals are
on one net is a dummy. A check that cannot read its file, finds no top cell or
lacks the device layers fails, as does a rule that finds nothing to judge.

The rules and the cells they run on are listed below.

.. list-table:: Own layout rules
   :header-rows: 1

   * - Rule
     - Requirement
     - Cells
   * - pair_dummies
     - the first and last finger of every row of two or more fingers are
       dummies; a row ends where a tap lies between two fingers
     - mirrors and pairs, and cascode mirrors and level shifters once built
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
     - level shifters on SKY130, once built

``make checks`` runs every rule on every built cell that the catalog lists for
it, and ``make test`` runs it after the unit tests. On the tree of the commit
that added this section it ran 63 rule runs on 39 cells of both kits in
0.7 s and found no violation. The planted faults of a removed pair dummy and a
ring gap are caught by these checks on both kits.
