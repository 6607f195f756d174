# Routing rule for the pad-to-pad LVDS pair: shield or space? (issue 14)

**Rule.** Route the pad-to-pad LVDS pair on **TopMetal2, 3 um wide, pair at the minimum
space (TM2.b, 2 um)**, with a **grounded TopMetal2 shield (3 um) at the minimum space between
the pair and any 1.2 V CMOS aggressor**, and **tie the shield to ground at the driver (near)
end only**. At every length from 100 um to 2 mm this gives less differential noise at the
receiver than spending the same tracks on spacing (K < 1), provided the ground noise at the
shield's tie is below about 15 % of VDD (the threshold). Tying the shield at both ends is
better only from about 1 mm up, and on the top metals it is much worse for short runs: the
ground difference between the two ends drives current along the shield (thresholds of 1-9 %).

Measured with `make shield` (about 2 minutes on 2 cores for the grid, 12 more for the eye runs
below); the full grid, the line models, the eye table and the plots are in `build/shield/`
(`report.md`, `k_grid.csv`, `eye.json`, `K_*.svg`). They are not committed.

## What was measured

1. **Line models, extracted from the SG13G2 stack (not typed).** `linkpad/sim/shield.py`
   draws the test structures with gdstk on Metal3, Metal5, TopMetal1 and TopMetal2, each at two
   widths and at two lengths (150 and 300 um). There are two groups per structure: a shielded
   group (aggressor A, shield S, pair P N, every space at the layer's minimum rule: Mn.b or
   Mn.e, TM1.b, TM2.b) and a spaced group with the same track budget (A, then P N with an
   A-P space of 2s + w). Each net has a labelled pin at its near end. All 8 structures are
   clean in the kit DRC (`run_drc`, recommended rules on; the study refuses to run otherwise).
   Magic extracts them through `run_pex`. R, C to substrate and coupling C are read from the
   `.ext` file Magic writes before `extresist`. Per-um values are the slope between the two
   lengths, so the line ends cancel out.
   - Why not `run_pex`'s SPICE for C: after `extresist`, Magic adds each coupling capacitor
     to both nets' substrate C *and* keeps the capacitor. Two 100 um Metal3 lines give
     3.49 fF to substrate in the `.ext` but 25.65 fF in the SPICE: the 3.49 fF plus the
     22.16 fF of coupling (RTimothyEdwards/magic#550). **Every run_pex netlist in linkpad
     overstates the ground C of coupled nets by that amount.** This study does not fix that
     for the cells; the lead should look at it.
   - R: the node R Magic writes is in whole ohms, which is too coarse on the top metals.
     Instead the study applies Magic's own lumped-R rule (the rectangle with the resist
     class's area and perimeter, R = Rsq L/W) to the area and perimeter in the same `.ext`.
   - Coupling is extracted only within Magic's side halo (8 um, `ihp-sg13g2-extract.tech`).
     The widest spaced group (TopMetal2, 3 um) has a 7 um A-P space.
2. **Inductance from formulas.** Partial self inductance of a rectangular bar (Grover 1946;
   Ruehli, IBM J. Res. Dev. 1972): L = mu0 l/2pi [ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l].
   Partial mutual inductance of parallel filaments at their centre distance d:
   M = mu0 l/2pi [ln(l/d + sqrt(1+l^2/d^2)) - sqrt(1+d^2/l^2) + d/l]. Thicknesses come from
   the kit's ITF (`libs.tech/parasitics/itf/sg13g2_typ.itf`).
3. **Benches (ngspice via `linkpad.sim.ngspice.run_many`).** Each line is seed 002's 2-pi RLC
   model, with the coupling C and mutual K in each section. The circuit:
   - Aggressor: a 1.2 V ramp with a 75 ps edge through 100 ohm, 20 fF at its far end.
   - Victims: an LVDS pair (each side's driver 50 ohm or 1.5 kohm to ground, 100 ohm across
     the far ends, 20 fF each), or a single 1.2 V line (P; N is a quiet neighbour).
   - Shield: P/G noise is one source at its near end (seed 002's model): a triangle of 0, 2,
     5, 10 or 20 % of VDD, with one edge of rise and one of fall, peaking with the aggressor
     edge; the worse polarity is taken. Tie "near": grounded only through that source.
     Tie "both": also tied to a quiet ground at the far end.
   - Sense node: the far end. Three figures: differential (P - N) and common mode
     ((P + N)/2) of the pair, and the single-ended line.
   - K = peak noise with the shield / peak noise with spacing (seed 002). The network is
     linear, so each length runs as one deck with aggressor-only and P/G-only circuits, and K
     at any P/G level is the sum of the two waves. The threshold is the P/G level where
     K = 1, found by bisection.
   - Grid: 4 layers x 2 widths x lengths 100, 200, 500, 1000, 2000 um x 2 drivers x 3 victim
     figures x 2 ties x 5 P/G levels.

## Line models (per mm, Magic)

| layer | w um | s um | R ohm/mm | Cg aggressor fF/mm | Cc adjacent fF/mm | Cc A-P spaced (2s+w) fF/mm | L nH (1 mm line) |
|---|---|---|---|---|---|---|---|
| Metal3 | 0.2 | 0.21 | 440 | 34.8 | 221.6 | 65.0 | 1.69 |
| Metal3 | 1.0 | 0.24 | 88 | 44.5 | 188.4 | 26.2 | 1.54 |
| Metal5 | 0.2 | 0.21 | 440 | 29.5 | 231.0 | 83.0 | 1.69 |
| Metal5 | 1.0 | 0.24 | 88 | 35.3 | 204.3 | 35.4 | 1.54 |
| TopMetal1 | 1.64 | 1.64 | 11.0 | 51.0 | 81.9 | 30.8 | 1.36 |
| TopMetal1 | 3.0 | 1.64 | 6.0 | 58.7 | 81.9 | 24.5 | 1.30 |
| TopMetal2 | 2.0 | 2.0 | 5.5 | 40.2 | 58.4 | 28.8 | 1.30 |
| TopMetal2 | 3.0 | 2.0 | 3.7 | 43.4 | 58.4 | 25.6 | 1.26 |

Series resistance settles the layer before noise does. The pair's 100 ohm termination sees
2R in series. A 1 mm Metal5 pair at 1 um has 88 ohm per side, which loses more than half the
swing. A 1 mm TopMetal2 pair at 3 um has 3.7 ohm per side, about 7 %. Metal3 and Metal5 are
fit for the pair only over about 100 um.

## K for the chosen layer: TopMetal2, 3 um, differential noise, 50 ohm driver

K at P/G noise 0 / 2 / 5 / 10 / 20 % of VDD (1.2 V). The threshold is the P/G noise at which K = 1.

| length um | tie | V spacing mV | K | threshold |
|---|---|---|---|---|
| 100 | near | 1.07 | 0.58 / 0.64 / 0.71 / 0.84 / 1.15 | 15.4 % |
| 100 | both | 1.07 | 0.09 / 1.54 / 3.75 / 7.47 / 14.92 | 1.3 % |
| 200 | near | 2.15 | 0.51 / 0.57 / 0.67 / 0.83 / 1.15 | 15.5 % |
| 200 | both | 2.15 | 0.12 / 0.75 / 1.70 / 3.32 / 6.61 | 2.8 % |
| 500 | near | 5.55 | 0.32 / 0.38 / 0.46 / 0.63 / 0.98 | 20.6 % |
| 500 | both | 5.55 | 0.14 / 0.34 / 0.63 / 1.13 / 2.15 | 8.7 % |
| **1000** | **near** | 11.02 | 0.23 / 0.29 / **0.39** / 0.58 / 0.96 | **21.1 %** |
| 1000 | both | 11.02 | 0.14 / 0.24 / 0.38 / 0.61 / 1.09 | 18.1 % |
| 2000 | near | 22.09 | 0.22 / 0.26 / 0.32 / 0.44 / 0.82 | 24.7 % |
| 2000 | both | 22.09 | 0.14 / 0.19 / 0.26 / 0.39 / 0.64 | 34.5 % |

The chosen point (bold) is committed in `tests/cases/shield_study.toml [point]`: K = 0.3937
± 0.02 at 5 % P/G noise, threshold 0.2112 ± 0.01 of VDD. `tests/test_shield.py` re-measures it
in about 2 s on one core: one extraction of the TopMetal2 3 um structure and one deck. The same
check fails on two damaged copies: the shield left floating (K 1.01, threshold 0) and the
coupling C removed (threshold above 100 %).

Common mode on the same geometry (the receiver rejects it, and it stays within the LVDS
common-mode range). With the shield tied near, K is 0.91 / 0.95 / 1.05 / 1.02 / 0.81 at
5 % for 100 / 200 / 500 / 1000 / 2000 um, so for common mode the shield and spacing are about
equal. With the shield tied at both ends, common-mode K is 2-8 at 5 % below 1 mm.

## Rule at each length (differential noise, 50 ohm driver, P/G noise 5 %)

Each entry is the best option with its K and threshold. "near" and "both" are where the
shield is tied.

| layer, w um | 100 um | 200 um | 500 um | 1000 um | 2000 um |
|---|---|---|---|---|---|
| TopMetal2, 3 (**use**) | shield near: 0.71, 15 % | shield near: 0.67, 15 % | shield near: 0.46, 21 % | shield near/both: 0.39, 21 % | shield both: 0.26, 34 % (near: 0.32, 25 %) |
| TopMetal2, 2 | shield near: 0.67, 19 % | shield near: 0.60, 19 % | shield near: 0.40, 24 % | shield both: 0.32, 23 % | shield both: 0.23, 43 % |
| TopMetal1, 3 | shield near: 0.82, 10 % | shield near: 0.72, 11 % | shield near: 0.48, 16 % | shield near: 0.40, 17 % | shield both: 0.28, 28 % |
| TopMetal1, 1.64 | shield near: 0.72, 13 % | shield near: 0.58, 17 % | shield near: 0.36, 22 % | shield both: 0.28, 28 % | shield both: 0.24, 40 % |
| Metal5, 1 (R!) | shield both: 0.43, 13 % | shield both: 0.34, 19 % | shield both: 0.31, 26 % | shield both: 0.36, 34 % | shield both: 0.36, 43 % |
| Metal3, 1 (R!) | shield both: 0.52, 11 % | shield both: 0.41, 15 % | shield both: 0.37, 20 % | shield both: 0.43, 25 % | shield both: 0.43, 31 % |

How to read it:

- At 5 % P/G noise, shielding beats spacing everywhere for the differential pair.
- **Spacing wins** (K > 1) when:
  - the P/G noise at the shield's tie exceeds the threshold;
  - for common mode on TopMetal2 at 500 um - 1 mm;
  - for any figure with a both-ends tie on short top-metal runs.
- For a stdcell-driven single 1.2 V victim (1.5 kohm), the shield always wins: K ≤ 0.19 at
  5 % with the better tie, thresholds ≥ 31 %, because such a victim takes 50-360 mV through
  spacing on TopMetal2.

## Effect on the receiver's eye

The chosen pair (TopMetal2, 3 um, 1 mm) put into the demonstrator's extracted loop
(`linkpad/sim/demo.py`: extracted driver, bias, termination and receiver; bond wires, pad and
board C, 10 cm line) between the receiver's pads and the termination + receiver
(`shield.eye_effect`, parameters in `tests/cases/shield_study.toml [eye]`). The aggressor
toggles every UI (1.2 V, 75 ps edges, through 100 ohm) with its edges at the bit centre, where
the receiver samples. The shield's near-end tie carries the P/G noise of seed 002's model at
5 % of VDD, one triangle per aggressor edge. The eye is differential, at the receiver's inputs.
The bench checks the inserted pair's wiring before it runs (`insert_problems`; the suite runs
that check and its damaged copy, far ends crossed).

Measured 2026-12-16, 1.5 Gb/s, PRBS-7 (127 bits), 703 s on 2 cores:

| corner | route to the receiver | errors | eye height mV | eye width UI |
|---|---|---|---|---|
| tt | pads only | 0 | 413.2 | 0.87 |
| tt | pair + shield (near tie, 5 % P/G) | 0 | 382.0 | 0.88 |
| tt | pair, spaced | 0 | 399.1 | 0.88 |
| ss | pads only | 0 | 367.9 | 0.85 |
| ss | pair + shield (near tie, 5 % P/G) | 0 | 339.8 | 0.85 |
| ss | pair, spaced | 0 | 337.2 | 0.86 |

Either way the 1 mm route costs less than 10 % of the eye height, and the eye stays far above
the receiver's 100 mV target. The eye does **not** show the shield's K advantage: at tt the
shielded route loses 31 mV and the spaced one 14 mV; at ss the two are equal (28 and 31 mV).
Two effects cause this. The loss is mostly the line's own loading, not crosstalk. And the P/G
source fires at every aggressor edge, so once per UI; the K grid uses one edge. For a pair
on TopMetal2 at 1 mm, then, the choice is set by the P/G noise expected at the shield's tie.
If that noise is small, the shield's lower crosstalk (K) is the better figure. If a noisy
ground toggles at the link's rate, spacing costs the eye less.

## OpenROAD form, and the demonstrator's pair

`blocks/lvds_demo/routing_rule.tcl` holds the rule in OpenROAD's terms:

- `lp_route_pair near far width space clear layer`: the pair and its two shields drawn as
  pre-routed special wiring between two `linkpad_lvds_tap` cells of one ring row. Each tap
  brings its pad pair from the ring's pair port to TopMetal2 at the core edge, with a vss
  shield pin on each side, already at the rule's width and space. Every core-edge pin of the
  near tap goes to the far tap's pin of the same net as nested L's: a stub into the die, a
  run along the row, and a stub back. The far tap is placed mirrored, so the pins arrive in
  order (an unmirrored far tap is refused). The pair's nets become special, so the routers
  leave them alone. The shield lines are ground wires marked as shielding their pair line
  (DEF's `+ SHIELD`). They start on the near tap's vss pins, which are the tie, and stop one
  space short of the far tap's pins.
- `lp_dump_pair`: the routed pair, the special wiring near it and the taps' pins, read back
  from a database for `linkpad/verify/pair_rule.py`. That module measures, independently of
  the drawing: boxes off the layer or width, length without partner and shield at the rule's
  space, shorts to other nets, and shield ties at each end and elsewhere.
- `lp_create_ndrs`: the width and spacing as non-default rules (`lvds_pair`, and
  `lvds_pair_spaced` for the spacing-only alternative). They are for a flow that lets the
  router draw a pair without a shield. OpenROAD's router inserts no shields.

The demonstrator (blocks/lvds_demo) routes its loop's pair by the rule. The data driver's
pads reach the data receiver's pads on chip: tap, pair, tap, termination, receiver, on the
SOUTH side (276 um of pair). `lp_route_pair` runs before PDN generation. In the first run it
ran after it, and the pair crossed a TopMetal2 strap that `connect_to_pads` had drawn from
the core ring to a filler's vss bus. That shorted both lines to VSS: whole-chip LVS
mismatch, and `pair_shorts` 2 in the check. Drawn first, the grid keeps off it.
`tests/test_pair_rule.py` routes two taps in a small database and checks the result. It also
runs damaged copies through the same check: no shield, a far-end tie, a grid strap across
the run, a narrow pair, and router wiring on the pair. The demonstrator's `pair` step checks
the chip's final database against `tests/cases/lvds_demo.toml`.

## Limits

- **Inductance.** It is a partial-inductance model against an ideal ground, as in seed 002. The
  return path through the substrate or grid is not modelled. Inductive coupling is therefore
  an upper bound, and it dominates on the top metals: removing the coupling C moves K at the
  chosen point only from 0.39 to 0.36.
- **Both-ends tie.** The far end goes to a *quiet* ground through 1 mohm, and the P/G source
  is ideal, so the current along the shield is the most the ground difference can drive.
- **Corners.** One corner only (the typical ITF/Magic stack). No process corner on C or R.
- **Eye.** One rate (1.5 Gb/s), PRBS-7 only, and one aggressor phase (edges at the bit centre).
