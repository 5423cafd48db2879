==============================
Willow conveyor design review
==============================

The block under review is a second-generation current conveyor (CCII+) for
SKY130 and SG13G2, built only from willow primitives and run from 1.1 V to
1.32 V. Y and X drive two PMOS differential pairs in parallel. One pair takes
them directly, and the other takes them through two NMOS source followers,
so the input range reaches both rails. Both pairs fold into one cascode stage
that drives an NMOS common-source device at X, and Z repeats that device so
that Iz copies Ix. A beta-multiplier reference with a resistor array sets
every branch current. The signal path follows Figure 3 of the reference paper
"Design of ultra-low voltage CCII utilizing level shifting technique and a
dual mode multifunction universal filter as an application".

1. Findings of the design review
================================

The table below lists the ten findings of the Design review of the
architecture with the severity given there. Every fix is part of the Willow
conveyor architecture, whose sections are named in the fix column. The last
column gives the test or run that covers the finding and, in brackets, the
pending row under which it will come.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply current above 150 uA at ff with low resistance, 125 C, 1.32 V. ngspice ignores the temperature coefficient of res_xhigh_po, so SKY130 silicon draws about 1.3 times the simulated current.
     - fatal
     - A budget of 70 uA at tt, 27 C, 1.2 V, and a second simulation with a linear resistor that carries the card's tc1 and tc2. The gap is stated in the datasheet (sections 2.4 and 2.5).
     - Supply-current table of the Willow conveyor sizing study at every crossing, simulated and, for SKY130, with the card's coefficients on a linear resistor. The study reads tc1 and tc2 from the kit's model card and stops if they differ from the values above. Row supply_current on the schematic (section 5 of the study; ``ccii_sky130:spec``, ``ccii_sg13g2:spec`` until the layout exists). The tool gap stays open as ``willow:model:sky130_xhigh_po_tc``.
   * - 2
     - Vx/Vy bandwidth below 5 MHz at ss and sf, -40 C, 1.1 V. With 5 kohm at X the loop runs at about 0.6 of gm1/Cc, and the input-stage Gm at VDD/2 is only 83 to 106 uS.
     - fatal
     - Cc of about 1.2 pF from the slow-corner Gm with the load factor. Phase margin is checked at ff, 125 C, 1.32 V with and without the load, and tail-current steering is added if one Cc cannot serve both ends (sections 2.3 and 2.6).
     - Phase-margin table of the sizing study at every crossing, loaded and unloaded. Rows vx_vy_bandwidth, vx_vy_peaking and iz_ix_peaking on the schematic at every point (section 5 of the study). iz_ix_peaking is missed on SKY130 (``ccii_sky130:spec:iz_ix_peaking*``).
   * - 3
     - The biquad_model row compared the filter with Equations 23 to 25, which hold only at low frequency. The scalar model missed by up to 1.8 dB at f0 = 318 kHz, which uses up the 1 dB limit.
     - serious
     - The post script solves Figure 12 by nodal analysis with the Equation 22 port model of each conveyor. Equations 23 to 25 remain the check of f0 and Q (section 5.2).
     - tests/test_biquad.py: alpha = beta = 1 gives Equation 12 for all five excitations, a synthetic one-pole beta at 5 MHz is tracked by the nodal model, and f0 and Q from Equations 24 and 25 agree with the nodal band-pass. The two-conveyor circuit that gives Equation 12 has the non-ideal constant alpha1 alpha2 beta1 in place of the alpha1 beta1 beta2 of Equation 23, so the hand check uses that product. Row biquad_model at tt, ss and ff on the schematic (section 5 of the study).
   * - 4
     - A loop-gain floor of 60 leaves 9.2 mV of error at VDD/2 and 19.5 mV at the top of the range, more than the offset and range rows allow.
     - serious
     - Floors of 200 at VDD/2 and 120 at the range ends, and a mismatch target of sigma below 2.5 mV (sections 2.1 and 2.7).
     - Loop-gain table of the sizing study with \|Vx - Vy\| at VDD/2 and at the range ends at every crossing, floors marked. Rows offset, y_range_low and y_range_high on the schematic (section 5 of the study).
   * - 5
     - The reset that alterparam needs restores the deck temperature, so in-run values at -40 C and 125 C are in fact 27 C values.
     - serious
     - Offset runs once per sample and condition under signoff. The reference deck sets the temperature after every reset and prints it with each value (section 5.2).
     - tests/test_ref_benches.py compares an in-run -40 C value, taken after two resets, with a separate run at .temp -40 on both kits (within 0.1 %), and the post script refuses a point whose read-back temperature differs from the one asked for.
   * - 6
     - CI would need about 71 minutes on 2 cores, because SG13G2 PSP runs take 17.8 s to 65 s each.
     - serious
     - Biquad and 0.9 V stretch rows at tt, ss and ff only, coarse DC steps away from the range ends, startup steps of 1 us or more outside the ramps, and every bench timed on the first schematic (section 5.6).
     - Bench run times on the schematic at every corner and the CI estimate, in section 6 of the sizing study. The ccii bench replaces its DC sweeps by transient ramps and the startup bench holds one top, because the sign-off runs of SKY130 use ngspice's hsa mode, in which every DC sweep point of this conveyor needed gmin stepping.
   * - 7
     - Cutting the follower W to one fifth raises VGSf and improves the top of the range, so the fault misses its intended row. The first SG13G2 sizes left the level-shifted tail only 8 to 28 mV.
     - serious
     - Each fault is run on the schematic before its [[fault]] entry names the row it really fails, or its miss is listed as pending. SG13G2 followers keep 4 Ut on the level-shifted tail at Y = VDD - 0.15 V (sections 2.1 and 5.3).
     - Fault runs on the schematic at tt and at ss and sf, -40 C, 1.1 V, with the rows each fault misses, in section 7 of the sizing study (willow.study.faults). The [[fault]] entries come with the layout. Level-shifted tail headroom at Y = VDD - 0.15 V in the study's headroom tables, and row y_range_high on SG13G2.
   * - 8
     - A pocket dummy tied to VSS forward-biases the isolated p-well. At ff, 125 C, 1.32 V the follower gain fell from 0.99 to 0.41 and each follower drew 49 uA more.
     - serious
     - Dummies and the p+ ring inside a pocket tie to that pocket's source. Each follower is split over two pockets placed ABBA (section 3.2).
     - Row shifter_gain at 125 C, met on both kits (section 3 of the Willow primitives report). The pocket-tie rule check on every SKY130 level shifter in ``make test``, with test layouts of a dummy and of a ring tied to VSS. Study supply current at Y = VDD - 0.15 V (``willow:sizing:sky130``).
   * - 9
     - The start-up ratio cannot show an injector that stays on, and two zero currents also give a ratio near one. An lvt PMOS of W/L 5/0.35 leaks 2.2 uA at ff, 125 C, 1.32 V.
     - minor
     - Devices meant to be off are nfet_01v8 or long-channel. The startup deck stops with an error below half the design current (section 2.4).
     - Start-up table of the sizing study at every crossing. The startup deck prints an error line and no figure below half the design current, which tests/test_ref_benches.py checks on a stand-in that never starts. The planted patch that holds the injector on is not written yet (``willow:study:startup_injector``).
   * - 10
     - A PSRR fixture whose Y and load returns follow VDD/2 reads about 6 dB whatever the circuit.
     - minor (stretch row)
     - Y and every load return are held at a fixed DC voltage (section 5.2).
     - The fixture on the Verilog-A model, which must read above 100 dB (``willow:views:veriloga``). Row psrr (``ccii_sky130:spec``, ``ccii_sg13g2:spec``).

2. Cases of the second review
=============================

The two cases of the Cases from a second review of the plan were found by
reading the plan and the specification, not by simulation. Both are rated
serious because each would break a binding row at some corner. The sizing
study has since run both on the schematic. Case 1 holds on SKY130, where
Iz/Ix peaks by more than 1 dB at every crossing, and not on SG13G2, whose
output branch carries 16 times the tail current. Case 2 held in a first run
(an uncommitted fixture run of the first sizes on 2026-12-24), where the range
at ff, 125 C, 1.32 V ended 518 mV above VSS, and the floor followers answer
it. The table below lists them as second-review cases 1 and 2, with sections
of the Willow conveyor architecture in the failing case column.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With X driven by a current, the input stage returns Gm Vx to X through Cc. Above the loop's unity-gain frequency Iz/Ix peaks at about 1 + Gm/gm_out, which the planned sizes put at 2 to 3 dB against the 1 dB limit (sections 2.3 and 2.5).
     - serious (from reading)
     - gm_out of at least about 12 times the total input-stage Gm at every crossing, which holds the rise near 0.7 dB. Branch currents are re-split and Cc is chosen to suit.
     - Phase-margin table of the sizing study with Iz/Ix peaking, and the Gm/gm_out column of its Gm table, at every crossing. SKY130 misses the row at every point, which three recorded attempts did not close (section 4.3 of the study; ``ccii_sky130:spec:iz_ix_peaking*``, ``willow:sizing:sky130``).
   * - 2
     - SKY130 at ff, 125 C, Y = 0.15 V. Both followers cut off and the shifted-pair gates fall to VSS. The shifted pair goes into triode and joins the folded nodes through its tail node, and loop gain collapses (sections 2.1 and 8).
     - serious (from reading)
     - Clamp both shifted-pair gates at a floor when the followers cut off, for example with a second follower from a fixed bias. Turning off the tail alone leaves the short. Both pairs are checked against the folded-node window.
     - Floor followers from a bias one pair VSG below the cascode bias (the FL node of the reference), and the folded-node window table of the sizing study at Y = VSS + 0.15 V at every crossing. Row y_range_low on the schematic (section 5 of the study).

3. Findings of the short-form and gain reviews
==============================================

The Design review of the architecture later gained reviews of the revised
plan, of the short form and of the Z-gate filter. The table below covers the
findings that concern the two forms of the conveyor tables and the Iz/Ix gain
(17 to 23, 28 and 29), with their numbers and severities as given there.
Findings 13 to 16 and 24 to 27 belong to the redesign and layout work and are
not covered here. The runs named are the full run full-1224f of both conveyor
tables and the short runs described in section 4 of the Willow conveyor
sign-off forms report.

.. list-table:: Findings on the two forms and the Iz/Ix gain
   :header-rows: 1
   :widths: 4 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The two full tables need far more than CI's 60 minutes on 2 cores, and the plan's fallback let CI run past the limit.
     - serious
     - CI runs a short form of each table on every landing, and the full table runs outside CI at the end of every design change and for a release (sections 5.1 and 5.6).
     - ``make test`` runs both short configurations whole after the primitive configurations and prints the wall and CPU time of each. ``make full`` runs both full tables and records them in doc/full_runs with their times. The bench cuts of the plan are the next issue's work.
   * - 18
     - The first short corners missed the worst point of six binding rows, so a doubled Rx could pass CI and fail the full table.
     - serious
     - Each kit has its own short corners, and an own check fails when a full run's worst point or a point within 5 % of a limit lies outside the short form.
     - ``python3 -m willow.full coverage`` in ``make test``, with tests/test_full.py (a worst point just outside the short form, unequal worst values in both orders, near points just inside and just past 5 %, ties, and missing and garbled values files). Its gaps in run full-1224f, all on the sampled rows, are listed under ``willow:short:coverage``.
   * - 19
     - Ten offset samples could not resolve the 12 mV row.
     - serious
     - The short offset row takes the full table's 40 samples and seeds at the two points where the full offset is largest.
     - The short offset rows with 40 samples (section 4 of the sign-off forms report). Run full-1224f samples the offset at every corner, and its worst SKY130 point, fs, 125 C, 1.32 V (-17.58 mV), is the short point fs_hot. The worst SG13G2 point, ff_highrc, 125 C, 1.32 V (-11.46 mV), is met but is no short point, and neither are three SKY130 points within 5 % of the limit (``willow:short:coverage:KIT:offset``).
   * - 20
     - The nulling-resistor fault had no catching point in CI.
     - serious
     - Both catching points are short corners, and the [[fault]] entries stand in both forms.
     - The points are in the locked short forms (tt_high on SKY130, tt_hot on SG13G2). The [[fault]] entries need the layout and come with it (``ccii_sky130_short:spec``, ``ccii_sg13g2_short:spec``).
   * - 21
     - The short form's budget did not close, and CI did not show the 2-core time.
     - serious
     - The 100 kHz transient is judged at tt alone, the reference bench runs once per process and passive corner, the budget is 6 minutes before and 12 minutes after extraction, and CI prints wall and CPU time.
     - The wall and CPU times that ``make test`` prints for every configuration, and the 2-core times of section 5 of the sign-off forms report: whole CI run 28 minutes and short forms 6.7 minutes each at commit 4bf5cfe, over their 6-minute budget; after the bench cuts of the sizing study, section 9 (the short form's tracking deck runs at tt alone), whole CI run 16.2 minutes and short forms 112 s and 156 s at commit 900cf62, within it. The 12-minute budget after extraction is judged when the layout exists.
   * - 22
     - A change outside the short form's points could move a row that only the full table sees.
     - serious
     - Every full run records a digest of its inputs, and CI fails on a different digest unless ``willow:full:stale`` is listed.
     - ``python3 -m willow.full digest`` in ``make test``, with tests/test_full.py (a changed netlist, deck, limits file and imported module, a comment-only change that keeps the digest, missing inputs, a record that does not match its own digest, and inputs changed during a run).
   * - 23
     - The full offset row skipped the two crossed passive corners.
     - minor
     - The full offset row samples all seven corners.
     - The locked full rows offset and iz_ix_gain_mismatch name all seven corners (finding 29), and run full-1224f holds both at 42 points per kit with 40 samples at each. On SG13G2 both rows have their worst point at the crossed corner ff_highrc (offset -11.46 mV at 125 C, 1.32 V, Iz/Ix error 6.95 % at -40 C, 1.1 V), where no earlier full run had sampled.
   * - 28
     - The Iz/Ix gain has about 1.8 % sigma from X-to-Z mismatch, and no bench sampled it.
     - serious
     - A binding row iz_ix_gain_mismatch on the offset bench's 40 samples, and output devices sized for it.
     - The offset bench prints iz_ix_error_pct from an AC current into X, read at the X pin. tests/test_offset_bench.py compares it with two DC operating points of the same mismatch sample (within 0.01 percentage points), and tests/test_ref_benches.py with planted gains of 1.025 and 0.975. The row is missed on both kits (``ccii_sky130:spec:iz_ix_gain_mismatch*``, ``ccii_sg13g2:spec:iz_ix_gain_mismatch*``); the output devices are resized in later issues.
   * - 29
     - The full table sampled offset and Iz/Ix gain at tt alone.
     - serious
     - The locked full rows offset and iz_ix_gain_mismatch name all seven corners.
     - tests/test_full.py (test_full_sampled_rows_cover_every_corner states the seven corners of both rows, and test_sampled_row_without_corners_runs_at_tt_alone the rule that a sampled row without corners runs at tt). Run full-1224f holds 1,680 samples of each row per kit, 40 at each of 42 points, with no run lost. Making every sample run needed a new operating point search in the offset bench (section 3 of the sign-off forms report), tested by tests/test_offset_bench.py on the six SKY130 samples that earlier runs lost or settled wrongly.

4. Findings of the SG13G2 layout
================================

The SG13G2 conveyor and its reference are now laid out whole (Willow ccii_top layout report), and
both SG13G2 conveyor configurations run every bench on the extracted netlist. The table below
covers the findings that this work answers, with their numbers and severities as given in the
Design review of the architecture. The runs named are short run short-1225d (CI at commit
f3d9b82) and full run full-1225e on the extracted netlist, full run full-1225s on the schematic of
the same sizes, and study run study-1225b-sg13g2.

.. list-table:: Findings answered by the SG13G2 layout
   :header-rows: 1
   :widths: 4 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Steering raises the offset and halves the loop gain at VDD/2, and the floor followers, which hold the shifted gates at VDD/2 at the fast, hot corners, had no area rule.
     - serious
     - The folded branch keeps its current while a steering branch acts, offset terms are budgeted at the lowest Gm, and the floor followers get 20 um2 and common-centroid placement (sections 2.3 and 2.7).
     - On SG13G2 the floor followers are 8 fingers of 1.4 um by 2 um (22.4 um2) in an ABBA row with end dummies, which the own pair_dummies check passes on ccii_top in ``make test``. The layout keeps a 30 um slot beside the shifted pair for a steering branch; SG13G2 has none yet, and the SKY130 steering work is open under ``ccii_sky130:spec``.
   * - 16
     - A follower change that adds shift at 125 C adds 0.6 to 0.7 of it at -40 C, and the SG13G2 peaking margin is used up by about 12 fF at HZ.
     - serious
     - Size the followers against the top of the range at 125 C and the middle at ss, -40 C, 1.1 V together, and settle the input stage with an allowance from a first extraction.
     - Sizing study section 10 records the attempts with the extracted allowance (45 fF at HZ, 360 fF at X). y_range_high is met on the extracted netlist; Iz/Ix peaking and the Vx/Vy bandwidth at ss, 125 C, 1.1 V are not, and stand in signoff/pending with their extracted figures (``ccii_sg13g2:spec:iz_ix_peaking*``, ``ccii_sg13g2:spec:vx_vy_bandwidth*``).
   * - 17
     - The CI budget did not close; the extracted netlist keeps the schematic's net names only where the layout labels them.
     - serious
     - The layout labels every net that carries a nodeset (section 5.6).
     - tests/test_block_layout.py (test_every_nodeset_net_is_labelled) holds every nodeset net of the SG13G2 decks to a label of the layout, and the decks name the flat nets of the extracted netlist. The extracted short form's time is in section 5 of the Willow conveyor sign-off forms report.
   * - 20
     - The nulling-resistor fault had no catching point in CI.
     - serious
     - The [[fault]] entries stand in both forms.
     - Both SG13G2 configurations hold the layout fault rc_shorted_layout (LVS), and the short form runs its spec half (vx_vy_peaking at ff_cold, 1.133 dB against 0.788 dB) and the level-shifter fault (offset at ff_hot, -14.49 mV against -9.55 mV) on every landing. In the full form the two spec halves run with --release only, because signoff's clean run of a spec fault repeats the whole table on one core.
   * - 25
     - iz_ix_peaking no longer shows the unloaded loop.
     - serious
     - An own check holds the unloaded loop's phase margin to 52 degrees at every point.
     - ``python3 -m willow.study.loop`` with tests/test_loop.py, compared with a hand model at tt. In run loop-1225a (doc/loop_runs/loop-1225a) SG13G2 keeps 57.2 to 63.0 degrees on the schematic and 46.0 to 51.7 degrees on the extracted layout, whose test is a listed miss; the SKY130 schematic keeps 42.5 to 73.0 degrees, also a listed miss.
   * - 28
     - The Iz/Ix gain has about 1.8 % sigma from X-to-Z mismatch.
     - serious
     - Output devices sized for the row, or matched degeneration of both branches (section 2.7).
     - Sizing study section 10: on SG13G2 every area or overdrive change that lowered the sigma broke Iz/Ix peaking, and degeneration cuts gm_out by the same factor, so the row stays missed at its cold points (``ccii_sg13g2:spec:iz_ix_gain_mismatch*``) and met at the short form's hot points.

5. Coverage so far
==================

The library holds all seven primitives on both kits, and the conveyor, its
reference, its benches and its sizing study exist on the schematic. Finding 8
is covered in CI. Since this issue CI also runs the short form of both
conveyor tables and the two checks of findings 18 and 22, so the conveyor's
rows are judged at every landing. Since run full-1224f the full table holds
both sampled rows at every corner. The other findings and both second-review
cases are covered by the tests and study tables named above. The SG13G2
conveyor rows are judged on the extracted layout since this work; the SKY130
rows are still judged on the schematic only, because its layout does not exist
yet.
