# linkpad

Pad-ring cells for IHP SG13G2, drawn by our own Python (gdstk) from one rule table and signed
off with the kit's own decks (plus two LVS checks of ours where the kit's LVS compares nothing:
a net without devices, which it purges, and the names of the nets it pairs; see "LVS" below):
power-rail ESD clamps (capacitance-coupled and RC detectors, 1.2 V
and 3.3 V), power pads and a bond pad of our own, ring fillers (2, 5, 10, 20, 50 um) and a ring
corner of our own (a ring of linkpad cells holds no kit cell), and the LVDS set (driver, bias,
100 ohm termination, receiver, and a pair tap that takes a pad pair to TopMetal2 at the core
edge) with a PRBS demonstrator chip whose loop crosses on chip by the measured routing rule
(docs/routing_rule.md).

## Two commands (fresh machine of the `chip` kind: EDA tools on PATH, kit in /opt/pdk)

    make all     # install (venv from requirements.txt), then for every cell: build, LEF/Verilog
                 # (Liberty where it has timing arcs), kit DRC (recommended + antenna rules), kit LVS,
                 # abutment with the kit's IO cells, Magic extraction, benches at tt/ss(/ff, -40..125 C),
                 # DATASHEET.md.  What it writes into cells/ equals what is committed: make test
                 # holds it to that (see "What CI compares with the committed files" below).
    make test    # the test suite (what .ci/run calls); prints the one list of figures not yet met

`make test` time: see `docs/ci-report.md` (per test verdict and seconds, each damaged copy and
whether it was caught, wall time and allowed cores, the slowest tests). Measured on clean clones
of fa1d807, `taskset -c 0,1 bash .ci/run` and `taskset -c 2,3 bash .ci/run` side by side with an
empty HOME of 31 and of 7 characters (2026-12-18): 650 passed each, 2301 s and 2283 s, inside
the specification's 2-core budget of 60 min (a417efb, the same way beside a clean-clone
`make all`: 648 passed each, 2214 s and 2207 s).  The runs of b517be1 (117 min) and fce99d8 (84 min, 6 failed) on 2026-12-17 were over it.
The demonstrator chip's sign-off is its own session, `make demo` (blocks/lvds_demo/README.md).

Other targets: `make demo` (blocks/lvds_demo: the one demonstrator chip holding every linkpad
cell, clamps beside the power pads included; the PRBS loop, whole-chip DRC/LVS, STA, extracted
loop rate, the on-chip pair checked against the routing rule; its sign-off figures against
tests/cases/lvds_demo.toml), `make views|drc|lvs|pex CELL=<cell>`, `make shield` (issue 14:
shield or space the LVDS pair; the rule and its figures in docs/routing_rule.md, its OpenROAD
form blocks/lvds_demo/routing_rule.tcl),
`make release VERSION=x.y` (refused while UNMET.md holds a row), `make clean`.
Everything generated goes to `build/` (ignored): GDS, extraction, raw files, routed results.

## Where things are

`docs/architecture.md` (one page): the layers, the family registry and how a cell is added.

- `linkpad/rules.txt` the rule table, one rule a line (each names its kit rule and deck key; `linkpad/rules.py` reads it and checks it against the kit deck)
- `linkpad/pdk.py` kit paths, layers from `sg13g2.lyp`, the pad frame parsed from `sg13g2_io.lef`
- `linkpad/draw/` primitives; `linkpad/families/` one module per cell family (registry)
- `linkpad/netlist.py` the CDL reader; `linkpad/sim/ngspice.py` the one runner and corner table;
  `linkpad/sim/<family>.py` benches
- `linkpad/verify/` DRC, LVS, PEX, abutment, originality, named-number check, the routed pair against the rule (`pair_rule.py`)
- `linkpad/views/` LEF, Liberty; `linkpad/targets.py` targets and the audit of `UNMET.md`
- `cells/<cell>/` hand CDL, committed LEF/Verilog/Liberty, DATASHEET.md
- `tests/cases/<cell>.toml` each cell's parameters and target figures
- `blocks/` OpenROAD-flow-scripts chips; `studies/` sizing studies (not product code)

## LVS

`python -m linkpad.cli lvs <cell>` (and tests/test_cells.py) runs, for every cell with devices,
the kit's KLayout LVS against the hand CDL and then three checks of ours (`linkpad.cli.lvs_of`);
a cell matches only when all four pass:
- the kit deck purges nets that carry no device on both sides, so a ring bus that only passes
  through a cell is never compared: a metal extraction (Metal1..TopMetal2 through the drawn
  vias) must find no metal net with two names (net texts);
- the kit deck pairs nets by topology, not by name, and matched linkpad_clamp_cc_lv with its
  iovdd bus joined to the clamp's gate net: in its .lvsdb every pair whose layout net is a
  pin or has a name must carry the same name on both sides (`linkpad.verify.lvs.pin_name_problems`);
- the kit deck pairs top-level pins by name, so the .subckt line's order is never compared: it
  must equal the cell's interface, `[interface] ports` in tests/cases/<cell>.toml
  (`linkpad.verify.lvs.port_order_problems`).
Device sizes: the kit deck compares MOS W/L and rppd/rsil w/l exactly, so one 5 nm grid step is
past its tolerance. Damaged copies: tests/test_net_shorts.py (a bar between every pair of ring
nets on every ring metal of every cell, a via from a bus to an inner net in six cells) and
tests/test_lvs_setup.py (an rppd w and a MOS L one step off, every neighbouring pair of ports
swapped in every cell's .subckt line).

## Extraction

`python -m linkpad.cli pex <cell>` runs Magic (R and C, extresist) on the cell's GDS.  Magic
numbers the nodes of its R networks, and hangs device terminals on them, by where its heap
blocks lie, and anything of variable length that it copies onto its heap moves them: with
ad7ad57's extraction step, a HOME of 5, 8, 11 or 15 characters gave one linkpad_clamp_rc_lv
netlist and one of 16, 20, 29 or 40 another, and PDK_ROOT as /opt/pdk or through links of 12,
16..24, 32 and 40 characters gave five (run_pex of that tree on one GDS under `env -i`,
2026-12-18); on the 16-character one a clamp bench stopped and `make all` failed.  Magic now runs sealed (linkpad/verify/pex.py):
address randomisation off, an environment of fixed strings only (HOME, PATH, PDK_ROOT, PDK),
the kit's Magic set-up copied into a scratch folder of fixed path length, relative file names.
The same GDS gives the same netlist byte for byte under every environment tried:
tests/test_pex.py extracts under HOME of 11 and 29
characters, PDK_ROOT as a link of another length and as a copy of the kit's Magic set-up in
another folder, a longer PATH with extra variables and another working folder, and runs the
case c-pex-home; its damaged copies (Magic given the caller's environment, the kit's magicrc
read where the kit lies, address randomisation on) each give netlists the check finds
different.  `make all` on a clean clone of 67da49d with an empty HOME of 20 characters
(`taskset -c 4-7`, 2026-12-18, the host's other cores busy): exit 0 after 5086 s, every cell
built and measured, and `git status` then showed no file changed.  Also tried once (rc_lv and lvds_bias, 2026-12-18): stack limits of 8 MiB, 64 MiB and unlimited,
one netlist each.  Not covered: another build or version of Magic, of its Tcl or of the C
library, or another kernel, may lay out the heap otherwise; the runs above were all on one
machine image.

A bench must give its figure on any valid extraction, not only on the one Magic writes here.
Two did not, and were mended: the clamps' large-signal transients (the rc_lv ff pulse stopped
with "Timestep too small" on the 16-character-HOME netlist; a stopped run is now run again at
stricter accuracy, then with a smaller step limit) and the independent Liberty bench's driver
operating points (no solution at ss on the 24-character-HOME netlist, at A = 1, EN = 0 without
probe current: the record of fce99d8's run named the point before it, because ngspice's errors
come after its printed results in the log; the floating EN-low points are now read from a
sweep that pins PADP).  Both netlists are fixtures.  CI runs on them: the rc_lv ff pulse at
27 C (and that the bench's first two runs stop there), and the driver's ss operating points
(all twelve).  The whole rc_lv grid was run once on the 16-character netlist (2026-12-18, tree
of 74aacb4); the driver's tt operating points once on the 24-character one.  The other benches
were run on the sealed extraction only.
What does not hold across extractions: the rc_lv gate's dip count at ss is 131 on the sealed
netlist and 130 on the 16-character-HOME one (at tt 100 on both) (the gate oscillates during the pulse; the one more
dip is 1.5 ps wide and 0.19 mV below the threshold); both miss the target (<= 0, UNMET.md).
linkpad_clamp_rc_hv, re-measured on the sealed netlist (its sheet had been made on an earlier,
unsealed extraction): ss dips 5 -> 7, and the HBM figures, lower bounds where the solver stops
once the rail runs away, 5.37 -> 5.38 V (tt, stopped at 300 -> 492 ns) and 5.68 -> 5.66 V (ss,
now stopped at 402 ns); every one misses its target either way.  Dip counts of an oscillating
gate and the maximum before a solver stop are not figures that one extraction gives for all.
Nor is linkpad_clamp_cc_hv's leakage at tt@-40: ngspice finds no DC point there (the detector
node floats on fA) and takes its transient-op fallback; 53.8 pA on an earlier extraction, 127 pA
on the sealed one, 12.5 or 53.5 pA on the latter with other solver settings.  Its sheet marks
that figure, and the power-on return judged against it, as not a DC leakage; the leakage
target (<= 1 nA at tt, 27 C) is met at a converged DC point.
The rc_lv ff pulse gives an on-time of 1003.17 ns on the sealed netlist and 1003.16 ns on the
other, and a rail of 1.910 V on both.
Runs behind this section's figures, 2026-12-17/18: the netlists before sealing, the case
c-pex-home on ad7ad57; the sealed figures, `python -m linkpad.cli all <cell>` then
`python -m linkpad.cli report` on the tree of 74aacb4 (cc_hv's marked row: `cli measure` on
99e8b9a); the 16-character-HOME figures, the clamp benches (linkpad.sim.clamp.run) on the
case's netlist with the tree of 74aacb4; the earlier figures, the sheets committed at ad7ad57;
the other solver settings, the cc_hv tt@-40 leakage deck run by hand with itl1=2000 and gmin
and source steps of 200, or with KLU.

## What CI compares with the committed files

`make test` re-makes the committed outputs in its own run and compares them with cells/, number
by number (`linkpad.views.textdiff`: the words equal line by line, each number within 0.5 % or
one unit of its last printed digit; a fresh clone on this machine writes them byte for byte):
- LEF and Verilog of every cell (tests/test_views.py); the bond pad's SPICE models
  (tests/test_pads.py);
- both Liberty files (tt, ss) of the driver and the receiver against a fresh characterisation
  on this run's extraction, every table and attribute (tests/test_committed.py), with damaged
  copies: the driver's ss delays halved, a timing_sense swap, a rise/fall table swap, one number
  just past the repeatability either way; every entry type against an independent bench at one
  grid point (tests/test_liberty_independent.py), and the input pins' capacitance against
  another analysis (tests/test_liberty_caps.py);
- every DATASHEET.md: rendered from this run's measurements and sign-off results and compared,
  with the case of a doubled VOD.  NOT compared in CI (their runs take too long beside the rest;
  each stands in UNMET.md's second table with its time, and `make all` still writes them): the
  driver's 8 rate-scan rows, the receiver's 9 rows of its rsil section (max-rate search, AC,
  step), and the clamps' sheets but linkpad_clamp_cc_lv's (whole grid and kit rows compared);
  linkpad_clamp_cc_hv's figures are re-measured at their sharpest corners only
  (tests/test_clamps.py).
Liberty definitions: delays at 50 %, transitions 20-80 %; an input pin's `capacitance` is, for
logic inputs (the driver's A and EN, the receiver's EN), the charge of a full 0 -> vdd edge
over vdd, the mean of both edges; for the receiver's pads, small-signal at 1 MHz at the arcs'
levels.  The driver's A read 0.354 pF before, a small-signal value at mid-rail and 100 MHz (the
input stage's Miller gain at its switching point); it is 0.18 pF by the charge.

## Figures not yet met

`UNMET.md` is the one list: the figures not met (the suite fails on a miss that is not listed
with its measured value, and on a listed row that is met) and, in a second table, the checks of
the specification that CI does not run, each with its reason. `make release` refuses while
either table holds a row, or when the list is missing or garbled (linkpad/release.py).

## Notes

- Packages from PyPI: gdstk, klayout, pytest, pytest-xdist, liberty-parser (see requirements.txt).
- Scripts set `PDK=ihp-sg13g2` themselves: the machine default `PDK=sky130A` would make ngspice
  load the wrong models.
