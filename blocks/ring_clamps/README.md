# ring_clamps: every linkpad cell in an OpenROAD pad ring (issue 5)

A test chip built by OpenROAD-flow-scripts' `ihp-sg13g2` platform: an 8-bit counter core
(`counter.v`, sg13g2_stdcell), the kit's corners, IO fillers, signal pads (3 x `sg13g2_IOPadIn`,
4 x `sg13g2_IOPadOut4mA`), supply pads (`IOPadVdd/Vss/IOVdd/IOVss`), and every linkpad cell
that has a LEF (today `linkpad_clamp_cc_hv` and `linkpad_clamp_cc_lv`; `_rc_lv`/`_rc_hv`
join with no edit here once they have a `.lef`), placed by the platform's pad script.

    make ring            # NUM_CORES defaults to 2; everything goes to build/ring_clamps/

## What the run does (`ring.py`)

1. **flow**: builds each linkpad GDS, snapshots its GDS/LEF/.v/CDL into `build/ring_clamps/src/cells/`
   (cells/ and build/<cell>/ are shared with people regenerating cells; a first run
   hit exactly that: the CDL changed mid-run), writes the top Verilog, `config.mk` and a
   run-time copy of the platform's `pad.tcl`, and runs ORFS to `6_final.gds`.
   - Kit pads and linkpad cells are instantiated in the top Verilog (`(* keep *)` for
     supply-only ones); linkpad modules are `SYNTH_BLACKBOXES`.
   - `LOAD_ADDITIONAL_FILES=0` and the platform's IO LEF/GDS/libs listed by hand, with
     `sg13g2_io.lef` before our LEFs so `SITE sg13g2_ioSite` resolves (ODB-0186 otherwise).
     All kit/platform files are read where they lie.
   - Kit pad instances are named `sg13g2_IOPad_*` because the platform's `place_bondpad`
     matches instance names to `sg13g2_IOPad*` (PAD-0117 otherwise).
   - `place_pads` puts one linkpad cell in the middle of a side between kit pads,
     `place_io_fill` fills, `connect_by_abutment` joins the supplies.
   - The only change in the `pad.tcl` copy: after `connect_by_abutment` it sources a check.
2. **supply**: (a) right after `connect_by_abutment`, before any `global_connect`: every
   POWER/GROUND pin of every linkpad instance must have a net shared with other ring cells.
   A control records that the core cells' supply pins are still open at that point
   (74 of 74 open), so those nets came from abutment, not from the global rules.
   (b) in `6_final.odb`: every linkpad supply pin is on the ring net of its own name
   (iovdd->IOVDD, vdd->VDD, ...).
3. **png**: `klayout -zz` picture of the merged GDS, `build/ring_clamps/ring.png`.
4. **lvs**: the kit deck, deep mode, each linkpad cell against its hand CDL, twice:
   (i) `--topcell=<cell>` on the merged `6_final.gds`; (ii) *in place*: the merged layout
   clipped to the instance's box and flattened, which includes any neighbour shape or
   top-level shape that reaches into the cell.
5. **drc**: kit `run_drc.py --no_density` (recommended rules on, extra rules on) on the
   merged GDS via `linkpad.verify.drc.run_drc` (counts every `.lyrdb` item). Each marker is
   moved to top coordinates (every placement of the cell it was reported in) and owned by
   the top-level instances whose box it overlaps or touches.
6. **report**: `build/ring_clamps/report.md` and `results.json`. Exit 1 if any linkpad supply
   pin is open or on a wrong net, any DRC marker is in or touching a linkpad cell, or any
   LVS does not match.

## Measured (2026-12-16, this machine, `NUM_CORES=2`, `time make ring`)

| | |
|---|---|
| die | 1060 x 1060 um (ring 140 um inside the die edge: platform bondpad 70 + seal-ring offset 70) |
| core area | 340 .. 720 um each way |
| ORFS synth -> final | 55 s |
| supply check / picture / LVS (2 cells x 2) | 0.2 s / 1.9 s / 12.6 s |
| kit DRC of the merged GDS, `--mp=2` | 299 s |
| **whole `make ring`** | **6 min 09 s** wall (369 s) |

CI (2 cores, 60-minute budget) can run the whole target including the full-ring DRC;
no cheaper stopping point is needed at this size.

### Supply pins (after `connect_by_abutment`, and in the final database)

| instance | iovdd | iovss | vdd | vss |
|---|---|---|---|---|
| u_linkpad_clamp_cc_hv (north side) | IOVDD | IOVSS | VDD | VSS |
| u_linkpad_clamp_cc_lv (east side) | IOVDD | IOVSS | VDD | VSS |

Each net joined 64 other ring-cell pins (corners, fillers, pads) at abutment; no linkpad
supply pin unconnected.

### DRC: 720 markers, **0 in or touching a linkpad cell**

All 720 are recommended (R) `Pad.*` rules, in or between kit cells:

| rule | owner (top-level masters the marker touches) | markers |
|---|---|---|
| Pad.kR (TopVia2 under Pad) | bondpad_70x70 (platform) | 576 |
| Pad.fR_M2 | sg13g2_IOPadIOVdd 24, IOPadVdd 24, IOPadOut4mA 12, IOPadIn 9, IOPadIOVss 4, IOPadVss 4 | 77 |
| Pad.fR_M3, _M4, _M5, _TM1 (each) | IOPadOut4mA 4, IOPadIn 3, IOPadVdd 1, IOPadVss 1, IOPadIOVdd 1, IOPadIOVss 1 | 11 each, 44 |
| Pad.fR_TM2 | IOPadIOVdd 4, IOPadVdd 4, IOPadOut4mA 4, IOPadIn 3, IOPadIOVss 1, IOPadVss 1 | 17 |
| Pad.d1R | large markers spanning bondpad_70x70 + kit pads + kit fillers of a side | 6 |

(The per-instance list with marker boxes is in `build/ring_clamps/report.md` / `results.json`.)
Attribution is by bounding box, so it over-reports ownership, never under-reports it.

### LVS (kit deck, deep mode)

| cell | cell in merged GDS vs hand CDL | in place (instance box clipped from merged GDS) |
|---|---|---|
| linkpad_clamp_cc_hv | match | match |
| linkpad_clamp_cc_lv | match | match |

Scope: the kit's own IO cells are not compared. The kit deck cannot read the kit's
`sg13g2_io.cdl` at all: checked here, `sg13g2_IOPadIn` alone fails before comparison with
"Can't find a value for a R, C or L device ... sg13g2_io.cdl, line 242" (the CDL writes its
rppd resistors as `RR29 ... 5.239K $SUB=sub! $[res_rppd] ...`). The issue also reports extra
`sub!` pins, iovss split on IOPadVss/Corner, and device-less fillers; the platform's
`make lvs` is off. So kit cells are outside this check; our cells are checked in full.

## Not done yet

- No linkpad bondpad: the 576 Pad.kR + 6 Pad.d1R markers come from the platform's
  `bondpad_70x70`, and the Pad.fR_* ones from the kit pads; a clean ring needs our own bondpad.
- Top-level net comparison (the flow's `6_final.v` against an extracted top netlist) is
  limited to the supply check above; the core's signal nets are not LVS-checked, since the
  kit cells around them cannot be compared (see Scope).
- Only place_pads (even spread) is used; no linkpad cell directly abuts a kit pad (fillers
  sit between). `place_pad -location` could add that case.
- `_rc_lv` / `_rc_hv` have no LEF yet, so they are not in the ring.
