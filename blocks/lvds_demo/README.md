# lvds_demo: the LVDS demonstrator chip (issues 13, 14)

A PRBS chip built by OpenROAD-flow-scripts' `ihp-sg13g2` platform. Its ring holds only
linkpad cells. The PRBS drives an LVDS driver's pads, crosses on chip to an LVDS receiver's
pads over a TopMetal2 pair routed by the measured rule (docs/routing_rule.md), is terminated
at the receiver, and a checker proves the bits came back.

    make demo        # NUM_CORES defaults to 2; everything goes to build/lvds_demo/

## The chip

| ring cell | instances | role |
|---|---|---|
| `linkpad_lvds_rx` | `u_rx_clk`, `u_rx_rst`, `u_rx_mode`, `u_rx_data` | clock, reset, PRBS-15 select, loop input |
| `linkpad_lvds_term` | `u_term_clk`, `u_term_data` | 100 ohm across the clock and loop receivers' pads: `u_term_clk` against its receiver's left edge, `u_term_data` against the loop's receiver-end tap; the pad nets joined by the pair port (moved there after `place_pads`, checked in `pairs`) |
| `linkpad_lvds_tap` | `u_tap_dt`, `u_tap_dr` | the loop's pair taken from the pair port to TopMetal2 at the core edge: `u_tap_dt` against the loop driver's left edge, `u_tap_dr` (mirrored) against the loop receiver's; the pair between them drawn by `routing_rule.tcl` (below) |
| `linkpad_lvds_tx` | `u_tx_data`, `u_tx_stat` | loop driver (PRBS; no bond pads: its pad nets are the loop receiver's, whose bond pads are the probe points), status frame output |
| `linkpad_lvds_bias` | `u_bias_a` (2 drivers, clock + loop receivers), `u_bias_b` (reset + mode receivers; driver outputs open) | IBIAS |
| `linkpad_pad_vdd/_vss/_iovdd/_iovss` | one each | supplies (bond pad on the supply's own pin) |
| `linkpad_corner` | four (`place_corners`) | the ring's corners, in place of the kit's sg13g2_Corner |
| `linkpad_fill_50/_20/_10/_5/_2` | as the gaps take them | every gap of every IO row filled exactly (`lp_fill.tcl`: an odd gap one 5 um filler, the rest from the widest even ones) before the platform's `place_io_fill`, which then finds none left; no kit filler in the ring |
| `linkpad_bondpad` | one per pad slot, by `place_bondpad` | the bond pads |
| `linkpad_clamp_cc_hv`, `_cc_lv` | beside `u_pad_iovdd` (EAST) | rail clamps (capacitance-coupled) |
| `linkpad_clamp_rc_lv`, `_rc_hv` | beside `u_pad_vss`, `u_pad_iovss` (WEST) | rail clamps (RC detector) |

Every linkpad cell is in this one chip (the pad-ring test chip blocks/ring_clamps, which
placed the clamps beside kit pads, is folded in here: the CI budget carries one chip). The
clamps sit on the two shorter sides, so the die keeps its 1170 um.

Core (`rtl/lvds_core.v`, sg13g2_stdcell, every register a kit `sg13g2_dfrbpq` master-slave
flip-flop, the register of seed 004):

- `lvds_prbs_gen`: PRBS-7 (x^7+x^6+1) or PRBS-15 (x^15+x^14+1), selected by the mode
  receiver; re-seeds itself from all-zero.
- `lvds_prbs_chk` on the loop receiver's Y: hunts by loading the received bits (self-
  synchronising); 31 correct predictions in a row -> `lock`; then its reference runs free
  and each differing bit counts one error (`err_cnt`, 16 bits, saturating); more than 16
  errors in 64 bits -> hunting again. 31 mispredictions in a row -> `pol_err`: for
  x^n + x^(n-1) + 1 an inverted stream fails every prediction, so P/N swapped anywhere in
  the loop is reported, not mistaken for noise. A stuck line (all 0 or all 1) is neither.
- `lvds_stat_ser`: a 24-bit frame (sync `D2`, lock, pol_err, err_cnt[13:0]) out of `u_tx_stat`.

## What `demo.py` does (steps; shared flow code in `linkpad/block/orfs.py`)

1. **rtl**: iverilog on the chip's top level (the same generated Verilog the flow uses)
   with each cell's Verilog model and the core: PRBS-7 and PRBS-15 lock with zero errors,
   injected single-bit flips counted one each, and a damaged copy with the loop driver's
   PADP/PADN swapped at the cell's pins reports `pol_err` (and never locks). The status
   frame is decoded from the status driver's pads and must agree.
2. **flow**: ORFS with a run-time copy of the platform's `pad.tcl`: `place_pads` per side,
   each termination and tap moved against its neighbour's left edge (`chip.PAIRS`, `pairs.tcl`:
   term -> receiver; tap -> loop driver; tap (mirrored) -> loop receiver, term -> that tap), corners,
   `place_io_fill`, `connect_by_abutment` (+ the supply check), and one
   `place_bondpad` per pad slot of every ring cell (the bondpad lands on every pad-pitch slot
   that has a pin at the die edge; OpenROAD names it `IO_BOND_<inst>` and crashes on a second
   call for the same instance, so each is renamed `IO_BOND_<inst>_<pin>` before the next).
   Core rows: a 220 um square in the middle. Before PDN generation (`PRE_PDN_TCL`),
   `routing_rule.tcl`'s `lp_route_pair` draws the loop's pair between the two taps by the
   rule: TopMetal2, 3 um lines at 2 um, a vss shield line on each side, tied at the driver's
   tap only. The pair's nets become special nets, which the routers leave alone.
3. **supply**: every linkpad supply pin joined by abutment before any global connect, and on
   its own ring net in the final database; each termination against its receiver (`pairs`).
4. **pair**: the pair read back from the final database (`lp_dump_pair`) and measured by
   `linkpad/verify/pair_rule.py`: boxes off the rule's layer or width, length without the
   partner and the shield at the rule's space, shorts to other nets, shield ties at each end
   and elsewhere, the routed length.
5. **lvs_cells**: each linkpad cell out of the merged GDS against its hand CDL, as a cell and
   clipped to its instance box in place (every instance).
6. **lvs_chip**: the kit deck (`run_lvs.py --run_mode=deep`) on the whole chip. Netlist: the
   final database written by OpenROAD's `write_verilog -include_pwr_gnd` (the flow's own
   `6_final.v` drops physical-only cells, among them decaps and the ring fillers, which hold
   devices), each instance bound to the kit stdcell CDL or our hand CDLs; the kit's corners
   and IO fillers (substrate taps only) are flattened in an LVS copy of the GDS and their taps
   written inline from the kit's CDL (the deck cannot read the kit's `XR.. / ptap1` form).
7. **sta**: OpenSTA on `6_final.v` + SPEF with the kit stdcell Liberty and our cells' Liberty
   (tt: typ 1.2 V 25 C, ss: slow 1.08 V 125 C); the clock is the clock receiver's Y pin;
   the loop is timed through both cells' pad arcs, flop -> A -> PADP/N -> (pair) -> PADP/N ->
   Y -> flop, as a two-cycle path (`set_multicycle_path -setup 2`, hold at the first edge
   after launch, `-hold 0`: the bits change every cycle); the status pads with output delay 0.
   The closing rate is the lower of 1 / (period - slack) for the one-cycle paths and
   1 / (period - slack / 2) for the loop. The loop also has a slowest rate, where its hold
   at the first edge fails, which is not reported.
8. **drc**: the kit deck on the merged `6_final.gds`, `--no_density`, recommended rules on,
   `--antenna`; every marker owned by the top-level instances it touches.

Until a cell lands in this tree, a STAND-IN (LEF on the kit's site with the ring buses, pins,
an empty GDS, the issue's Verilog model; chip.py) takes its place in build/ only; the
platform's `bondpad_70x70` stands in for `linkpad_bondpad`. The report names every stand-in
and the verdict fails while any is used. `LVDS_DEMO_BORROW=dir:dir` (development only) takes
missing cells from other worktrees' committed views and last-built GDS; also named, also failing.

## Sign-off figures against targets

The chip's figures are data compared with targets, exactly as the cells' are:
`tests/cases/lvds_demo.toml` (`[block]` + `[targets]`), `demo.figures(results)` for the
run's figures, `linkpad.targets` for the comparison, and the ONE list `UNMET.md` (cell
column `lvds_demo`) for every miss with the value measured. `tests/test_demo.py` audits them
as `tests/test_targets.py` audits the cells: an unlisted miss fails, a listed row that is met
fails, a quoted value that disagrees with the run fails, a figure not measured fails.

| figure | definition | target |
|---|---|---|
| `drc_markers` (chip) | kit DRC items on the merged GDS (`--no_density`, recommended, `--antenna`) | <= 0 |
| `drc_markers_linkpad` (chip) | of them, in or touching a linkpad instance box | <= 0 |
| `lvs_unmatched` (chip) | nets + devices + pins + subcircuits the top circuit's `.lvsdb` cross-reference leaves unmatched (`linkpad.verify.lvs.unmatched`) | <= 0 |
| `lvs_cells_mismatched` (chip) | linkpad cells failing LVS out of the merged GDS, as a cell or clipped in place | <= 0 |
| `sta_setup_slack_ns`, `sta_hold_slack_ns` (tt, ss) | OpenSTA on the routed core + SPEF, our Liberty, at `RATE_GBPS` (0.5) | >= 0 ns |
| `sta_rate_gbps` (tt, ss) | the bit rate the routed core closes at: the lower of 1 / (period - slack) over the one-cycle paths and 1 / (period - slack / 2) over the two-cycle loop (the core clock is the bit clock) | >= 2.0 tt, >= 1.5 ss |
| `loop_max_rate_gbps` (tt, ss) | the chip's extracted loop, on chip (below), zero errors | >= 2.0 tt, >= 1.5 ss |
| `board_loop_max_rate_gbps` (tt, ss) | the same cells over package, bond wires and 10 cm of board line (below), zero errors | >= 2.0 tt, >= 1.5 ss |
| `pair_offrule_boxes` (chip) | pair wires off the rule's layer or width, vias or router wiring on the pair's nets | <= 0 |
| `pair_offrule_um` (chip) | pair length without its partner on one side and its shield on the other, each at the rule's space | <= 0 um |
| `pair_shorts` (chip) | pair wires touching another net's wiring | <= 0 |
| `shield_near_ties`, `shield_far_ties`, `shield_extra_ties` (chip) | shield lines landing on the driver-end tap's vss pins, on the receiver-end tap's, and on other ground wiring | >= 2, <= 0, <= 0 |
| `pair_length_um` (chip) | the routed pair's length | 100 .. 2000 um (the rule's range) |

## Status (2026-12-17: the on-chip loop, issue 14)

`make demo` on a clean clone of a95d23f, pinned (`taskset -c 2,3 make demo NUM_CORES=2`):
10 passed, 3498 s wall (58 min) with the venv install. The host was shared with two
`make test` runs on other cores. The chip (`demo.py all`) took 1564 s of it. Every figure below
is the same as in the first on-chip session (the loopback branch at 5718a68).

| step | result | seconds (wall) |
|---|---|---|
| rtl (5 cases) | lock and zero errors on PRBS-7 and PRBS-15; flips on the on-chip pair counted; the P/N swap reported | 0.8 |
| flow | die 1200 um, 14 bond pads (none on the loop driver), every linkpad cell in the one ring, no stand-in, nothing borrowed | 169 |
| supply / pairs | every linkpad supply pin joined by abutment; term, taps against their neighbours (gap 0; the receiver-end tap mirrored) | 0.4 |
| pair | by the rule: 0 boxes off the rule, 0 um unshielded or off-space, 0 shorts, shield tied twice at the driver's tap, 0 at the receiver's, 0 elsewhere; 276 um | 0.2 |
| lvs_cells | every placed linkpad cell matches, as a cell out of the merged GDS and in place (both taps) | 834 |
| lvs_chip | **match** (kit deck, deep) | 69 |
| sta | tt setup +0.181 / hold +0.045 ns; ss setup **-0.347** / hold +0.258 ns; closes at 0.55 / 0.426 Gb/s. The loop alone: tt setup +1.471 / hold +0.045, ss +0.690 / +0.672 | 0.7 |
| drc | **0 markers** (kit deck, recommended rules and antenna on, whole chip) | 487 |

Figures in UNMET.md (block `lvds_demo`): `sta_setup_slack_ns` ss -0.347 and `sta_rate_gbps`
0.55 / 0.426. Met: DRC, whole-chip LVS, per-cell LVS, hold slack, the pair by the rule, both
loops at tt and ss.

The first on-chip run drew the pair after PDN generation. A TopMetal2 strap from
`connect_to_pads` (core ring to a filler's vss bus) then crossed it: both pair lines were
shorted to VSS, the whole-chip LVS failed, and the pair check gave `pair_shorts` 2. Drawn
before PDN, the pair keeps the grid off it.

The loop's hold at tt is thin: +0.045 ns. At 0.5 Gb/s its shortest delay from the launching
flop's clock (2.05 ns at tt, 2.67 ns at ss; STA logs of the a95d23f run) lies just past one bit
at tt. A faster corner (ff, not signed off
here) would bring it within one bit and fail the two-cycle hold. `HOLD_SLACK_MARGIN` 0.25 ns
was tried: the flow's hold repair saw the loop above 0.25 ns at CTS, and the routed chip still
left 0.043 ns. It was taken out. The robust fix is the 1:4 core under **Rate** below, whose
slower core clock leaves the loop's latency well inside a window.

DRC history: the first chip (before the pad exits, edge ties and antenna fixes) had 143
markers; the 2026-12-16 runs went 136 (Pad.fR, Ant.e) -> 20 (Ant.e: gates on ring nets) ->
10 (Ant.e: the bias reference's MM1 gate, reaching the ring's iovss through the poly of its
rppd resistor) -> 0 (the resistor's ground end on a substrate tie of its own). On 2026-12-17
the lv clamps' new hold path repeated that pattern: its rppd stack ended on the ring's vss,
and the run on cf182c6 gave 16 Ant.e markers. With the stack on the clamps' substrate-tie net
gt (b13a08e), the count is back to 0.

**Whole-chip LVS history: the kit's ring cells could not match.** With the kit's corners and
fillers in the ring, 2 nets (IOVSS, vss) stayed unmatched: the deck merges every ptap1 between
iovss and the substrate at the top level into one device and compares area and perimeter. The
area agreed (layout 73960 um^2, schematic 73567 um^2) but the perimeter did not (13041 um drawn,
5756 um in the schematic): the kit's IO CDL (libs.ref/sg13g2_io/cdl) gives each tap the
perimeter of a square of the same area (Filler200: `XR0 iovss sub! / ptap1 A=40.96p
Perim=25.6u w=6.4u l=6.4u`, while the drawn taps are long strips). We never rewrite a kit
netlist from its layout, so the ring now holds our own corner and fillers, whose hand CDLs
state the drawn tap area and perimeter, and the whole chip matches. The kit CDL's perimeters
remain a finding for the kit.

**Rate.** The core's clock is the bit clock. At 0.55 Gb/s (tt) and 0.43 Gb/s (ss) the core,
not the pads, limits the demonstrated rate. Reaching the cells' 1.5-2 Gb/s needs a 1:4 core:
parallel PRBS and checker at a quarter of the rate, a 4:1 serialiser at the driver's A and a
1:4 deserialiser at the receiver's Y. At ss the worst path is the status driver's: flop ->
A -> PADP (our Liberty) against the same clock edge, with output delay 0 at its pads. The
on-chip loop is a two-cycle path (SDC), which closes above 0.5 Gb/s at both corners.

**Extracted loop** (`linkpad/sim/demo.py`). On chip (the chip's loop, `loop_max_rate_gbps`):
driver -> linkpad_lvds_tap -> the rule's TopMetal2 pair with its shields -> tap ->
termination -> receiver. The pair is the study's Magic line model of the rule's geometry
(linkpad.sim.shield) at the study's chosen length, 1000 um. That is longer than the routed
276 um, and a test holds the routed pair to no more than the modelled one. It carries the
study's aggressor and 5 % P/G noise on the shield, so it is the rule's design case, not the
quieter chip. Over a board (`board_loop_max_rate_gbps`): driver -> 1 pF pad -> 1 nH bond wire
-> 2 pF board -> 10 cm LTRA 50 ohm legs -> the same back -> termination -> receiver. The bias
cell feeds both. Each cell is its Magic extraction, with the kit ESD diodes of its hand CDL put
back; the taps enter as their extraction, which is one node per net: their 1.6 ohm (tt) of
strap resistance (cells/linkpad_lvds_tap/DATASHEET.md) is not in the loop. Per corner each
loop runs PRBS-7 (127 bits) at the target rate and one step (0.5 Gb/s) below:

| loop | corner | rate Gb/s | errors / 127 | eye height at the pads mV | eye width UI | settled swing mV |
|---|---|---|---|---|---|---|
| on chip | tt | 1.5 | 0 | 655 | 0.97 | 337 |
| on chip | tt | 2.0 (target) | 0 | 651 | 0.87 | 336 |
| on chip | ss | 1.0 | 0 | 670 | 0.98 | 345 |
| on chip | ss | 1.5 (target) | 0 | 668 | 0.94 | 348 |
| board | tt | 1.5 | 0 | 412 | 0.87 | 330 |
| board | tt | 2.0 (target) | 0 | 295 | 0.61 | 288 |
| board | ss | 1.0 | 0 | 533 | 0.94 | 339 |
| board | ss | 1.5 (target) | 0 | 365 | 0.84 | 334 |

Both loops: tt > 2, ss > 1.5 Gb/s, met. The board loop's eye at 2 Gb/s (tt) is 295 mV; it was
315 mV before the driver's pair port added 43 fF to its pads. The session's 3498 s less the
chip's 1564 s (1934 s) hold the venv install, the cells' extraction, the eight loop runs and
the cut-leg run; the loop runs were not timed apart.

The cut-leg copy (one termination leg open, on the on-chip loop) swings 3.2 V at the
receiver's pads (an open end on chip: the driver's full rail) with 13 errors in 127 bits. It
is far outside the TIA-644 window, and it is caught. The terminated loop settles at 0.34 V.
Before 558bd86 the receiver missed 6 of 127 bits on the board loop at 2 Gb/s (tt) with its
eye open. A single 1 after two 0s reached the pads as a 200 ps pulse, which the old receiver
(730 ps delay) did not follow. The receiver now runs its input pairs at three times the
current (cells/linkpad_lvds_rx/DATASHEET.md). The hysteresis figures then quoted (47 mV, then
8 mV) came from a 50 ns input ramp and were mostly the receiver's delay times the ramp's slope;
its static hysteresis is under 0.1 mV (the datasheet's DC sweeps).
