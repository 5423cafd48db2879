# willow

willow is a Python library of analog layout primitives for the SKY130 and
SG13G2 open PDKs. Each primitive is a class with its parameters and ports, a
Jinja2 SPICE template for its schematic, and a Magic Tcl writer for its
layout. Devices are drawn by the kits' own Magic device generators, and willow
arranges, wires, guards and labels them. The library is to be proven by one
block on both kits, a low-voltage CCII+ with a level-shifted PMOS input stage
and its beta-multiplier reference.

## 1. Quick start

On a fresh machine with the tools listed below, from the repository's root:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds every layout and netlist into build/, and runs `signoff run` on the four configurations that CI runs: both primitive configurations and the short form of both conveyor tables |
| `make test` | the same build, then the unit tests (pytest, in JOBS processes with pytest-xdist), the own layout rule checks on every built cell, `signoff run` on the same four configurations, and the two checks that tie the short forms to the last full run; every part runs, and it fails when any of them fails |
| `make full FULL_RUN=name` | runs `signoff run` on the full conveyor tables, signoff/ccii_sky130.toml and ccii_sg13g2.toml, and records each run under that name in doc/full_runs; it takes longer than CI allows |
| `make study RUN=name` | the sizing study's runs, and its tables in doc/sizing_study_tables.rst |

`make JOBS=8` runs eight Magic jobs and eight test processes at once (the
default is 2). `make checks`
runs only the build and the own layout rule checks. `make schematics` renders
the conveyor schematics from the committed parameter files, `make sizing`
rewrites those files from the design choices, and `make benches` rewrites the
generated bench decks. Each `signoff run` prints its wall time and its CPU
time, which counts every simulation that signoff started.

## 2. Tools

The project needs these tools on PATH, with the kits under `$PDK_ROOT`
(default /opt/pdk, holding sky130A and ihp-sg13g2):

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in signoff/ (DRC, LVS, extraction, benches) |
| magic | layout generation through the kits' device generators, and extraction |
| netgen | LVS, called by signoff |
| ngspice | benches, called by signoff and by the tests |
| klayout | DRC decks, called by signoff; the klayout Python module reads GDS |
| python3 (3.11) | the library; packages in requirements.txt |

A configuration is signed off only when the last line of its `signoff run` is
SIGNOFF PASS. SIGNOFF OPEN means that every failing item is on the list of
open items in signoff/pending, which CI prints. A unit test listed there as a
`willow:miss:` row still runs and must fail; pytest reports it as an expected
failure, and it fails the run once it passes, so that its row is removed.

## 3. Primitives

The seven primitives are listed below, each at three sizes or more on each kit.

| Primitive | Contents | Ports |
|---|---|---|
| mirror | simple NMOS or PMOS 1:N mirror of two-finger unit devices, dummies at both ends tied to the rail, inside the tap ring of its well; optionally with the output sources on S, for a degenerating resistor | IN OUT VSS (NMOS), IN OUT VDD (PMOS), IN OUT S and the rail (degenerated) |
| cascode_mirror | low-voltage cascode 1:N mirror, a mirror row and a matched cascode row in one tap ring, cascode gate VB from outside | IN OUT VB VSS (NMOS), IN OUT VB VDD (PMOS) |
| diff_pair | PMOS or NMOS pair in an ABBA pattern of two-finger units with dummies at both ends and a shared source, inside the tap ring of its well | D1 D2 G1 G2 S VDD (PMOS), D1 D2 G1 G2 S VSS (NMOS) |
| level_shifter | two matched NMOS source followers and their mirrored sinks; on SKY130 each follower is split over two deep n-well pockets placed ABBA, body, ring and dummies on its source; on SG13G2 one substrate row ABBA | IN1 IN2 OUT1 OUT2 IBN VDD VSS |
| guard_ring | p+ substrate ring, n+ ring in n-well, and on SKY130 a deep n-well pocket, each drawn around one transistor (1 x 0.5 um unless sized), so that the cell has a device to match; the conveyor uses it for single devices | D G S and VSS, VDD, or PW and NW |
| resistor_array | straight unit resistors (res_xhigh_po on SKY130, rppd on SG13G2) in a series string with a middle tap or in a parallel group, dummies at both ends tied to VSS, inside a substrate tap ring | A M B VSS (series), A B VSS (parallel) |
| mim_array | unit MiM capacitors (cap_mim_m3_1 on SKY130, cap_cmim on SG13G2) in two common-centroid sections with a ring of dummy units on VSS and a substrate tap ring | TA TB BOT VSS |

The sizes are in willow/catalog.py. Gates are routed up and source and drain
strips down to metal 2 tracks, and a net that needs both is joined on metal 3.

## 4. Conveyor

The conveyor (`ccii`) and its beta-multiplier reference (`bias_ref`) sit in
the top cell `ccii_top`, with pins VDD, VSS, Y, X and Z. Both blocks are
built only from primitive cells. The sizes come from a short design-choice
file per kit (willow/sizing/choices_KIT.toml: branch currents in bias units,
gm/Id and length of each device group, the folded-node voltage, Cc, Rc and the
resistor unit counts). `python3 -m willow.sizing` turns it into the parameter
file willow/sizing/params_KIT.toml through operating-point tables of single
fingers, which are simulated once and cached under build/sizing. The
templates in willow/blocks render the schematic into build/KIT/spice, and the
layout will read the same file.

The benches that the specification tables name are generated by willow.decks
into benches/, with post scripts in willow.post: ccii (range, Rx, Rz,
bandwidths, peaking, Iz/Ix, supply current, PSRR, tracking), offset (offset
and the Iz/Ix error of every mismatch sample), startup, reference and biquad.
`signoff sim signoff/ccii_KIT.toml BENCH --schematic` runs one of them on the
schematic. The ccii bench is a command, `python3 -m willow.post.ccii`, that
runs one small deck per fixture (benches/ccii_KIT_range.sp, _follow.sp,
_drive.sp and _track.sp, one conveyor each) with the models and cells that
signoff gives each run, and prints the figures; the short form runs the
tracking deck at tt alone, where its tracking row is judged. The ccii, offset
and biquad decks start each DC solution from the typical operating point (tt,
27 C, 1.2 V) of every conveyor net; the offset bench tries plain Newton from
there and steps the sources up from zero where it fails, never gmin stepping,
because a few SKY130 samples otherwise printed an ngspice error or settled
with Iz/Ix near zero. After a change of the schematic, `python3 -m
willow.decks.operating_point` rewrites those values in
willow/decks/operating_point_KIT.toml and `make benches` the decks; a unit
test fails while the values are stale. Where the time of a bench run goes is
in the sizing study, section 9, with `python3 -m willow.study.bench_cost`,
which times the set-up and each analysis of a run's decks. The sizing study (doc/sizing_study.rst) is written by
`python3 -m willow.study` from one named run.

### 4.1 Full table and short form

Each conveyor table has two forms with the same rows and limits. Both include
one file of cells and benches per kit (signoff/ccii_KIT.common.toml), so a
bench is written once; the ccii bench alone is given by each form, because the
short form runs its tracking deck at tt alone. Until the conveyor layout exists, both forms judge the
schematic.

| Configuration | Points | Where it runs |
|---|---|---|
| signoff/ccii_KIT.toml | every binding row at 7 corners, 3 temperatures and 2 supplies, with 40 mismatch samples at every one of those points; 2,200 runs per kit | `make full` |
| signoff/ccii_KIT_short.toml | 17 single-point corners on SKY130 and 16 on SG13G2; every row names the corners at which it runs, so a corner added for one row's worst point runs that row alone; the full 40 offset samples at two of the points where the study's offset is largest | CI, in `make test` |

Both sampled rows of the full table, offset and iz_ix_gain_mismatch, name all
seven corners, so the full table holds them at 42 points per kit with 40
samples at each.

The full table is not run in CI. Its runs are mostly offset samples, and each
costs its simulation and about a second of signoff's own preparation, so the
two full tables cannot end within CI's 60 minutes on a 2-core machine. It is
run with `make full` at the end of every design change, and a release needs
both forms to end SIGNOFF PASS. A row that the full run misses stays in
signoff/pending under the full configuration's name even where the short form
passes.

`make full` records each run in doc/full_runs: the run's values
(ccii_KIT.values.csv) and a digest of its inputs (ccii_KIT.json), taken before
the run starts. The inputs are the configuration and its included files, the
schematic netlist without comments, the bench decks (those that a command
names too), the post scripts and commands with the
willow modules they import, and every model, start-up and OSDI file that the
corners load. Two own checks in `make test` read the record
(`python3 -m willow.full digest` and `coverage`):

| Check | Fails when |
|---|---|
| digest | the recorded inputs differ from what has just been built, unless signoff/pending lists `willow:full:stale` |
| coverage | a binding row's worst point in the recorded full run, or a point within 5 % of a limit, is not a point at which the short form runs that row, unless signoff/pending lists the gap under `willow:short:coverage` |

Either check also fails when a pending row under its key stands for nothing
that it finds. The last full run, its comparison with the short form and the
checks' findings on it are reported in doc/signoff_forms.rst. The 5 % is taken of the limit for a one-sided row and of the
band between the limits for a two-sided row (iz_ix_gain, 0.97 to 1.03). Only
the owner of the locked tables changes the short corners, so a gap stays
listed until then.

`python3 -m willow.full compare --before FOLDER --out FILE` sets two recorded
full runs side by side, row by row: each row's worst point in both, its values
at tt, 27 C, and its largest move at one point against the move that the row
may make when only the benches changed (1 %, 0.05 dB for peaking, 0.5 mV for
offset and headroom). doc/full_runs/comparison.rst compares run full-1224f,
whose records are kept in doc/full_runs/full-1224f, with the last run.

## 5. Layout

```
willow/kits        per-kit device names, Magic layers and rules
willow/layout      Magic Tcl writer, device probe, row router, tap rings, runner
willow/primitives  the primitives and their templates
willow/blocks      the conveyor, reference and top cell templates
willow/sizing      design choices, hand sizing, operating-point tables, parameter files
willow/decks       generators of the conveyor bench decks
willow/post        post scripts of the conveyor benches, and the ccii bench's command
willow/study       the sizing study runs and tables
willow/corners.py  corners of the specification tables and their model lines
willow/checks      own layout rule checks on the built GDS (KLayout Python)
willow/catalog.py  the cells built on each kit, and the rule checks run on them
willow/simulate.py ngspice runs on the kits' models, for values the generators state
willow/models.py   typical resistor unit values, cached under build/models
benches/           ngspice decks, all generated (willow.benches, willow.decks)
signoff/           configurations, locked limits files, pending
doc/               primitives report, sizing study, design review table; doc/full_runs holds
                   the recorded full runs
tests/             pytest; tests/cases for own inputs, tests/fixtures for files from elsewhere,
                   tests/faults for the planted layout faults
```

Every cell is drawn in its own empty run folder under build/KIT/run, because
Magic loads a stale .mag of the same name from its search path. Each device's
terminal positions are read from one generator run of that device alone
(willow.layout.probe) and cached under build/KIT/probe.
