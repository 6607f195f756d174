# linkpad architecture (one page)

## Layers, one place per concept

| concept | module | notes |
|---|---|---|
| rule table | `linkpad/rules.txt` (read by `linkpad/rules.py`) | one rule a line, each naming its kit rule and deck key; `check_table()` compares it with the kit deck's JSON |
| kit paths, layers, pad frame | `linkpad/pdk.py` | `kit_path`, `kit_env`, `kit_python`; layers from `sg13g2.lyp`; `pad_frame()` from `sg13g2_io.lef` (our LEF reader, used everywhere: pitch, height, ring buses are never typed) |
| primitives | `linkpad/draw/` | mos, tap (ptap1/ntap1), via stacks, cap_cmim, rppd/rsil/rhigh, ring slice and drops, device rows |
| netlists | `linkpad/netlist.py` | reads our hand CDL (the schematic of record), writes the ngspice form |
| simulation | `linkpad/sim/ngspice.py` | THE runner and THE corner table: tt = mos_tt/res_typ/cap_typ, ss = mos_ss/res_wcs/cap_wcs, ff = mos_ff/res_bcs/cap_bcs; `run_many` sizes jobs to the allowed cores, one ngspice thread each (the second OpenMP thread only spun: 7-9x slower benches on 2 cores) |
| model checks | `linkpad/sim/verilog.py` | THE Icarus runner for behavioural-model checks (driver, receiver) |
| benches | `linkpad/sim/<family>.py` | library code per family, never a script folder run as a subprocess; `linkpad/sim/lvds.py` holds the eye (bit alignment over 0..8 UI of latency) |
| device rows | `linkpad/draw/block.py` | one router for every analog block (clamp detectors, bias, receiver, driver): rows, Metal1 tracks (width per net), Metal2 jumpers, channel spines, a track-extent hook; `tie_dev` (a ptap1 as a row device: a gate held at ground takes it from the substrate, never from a ring net) |
| ring edges | `linkpad/draw/ring.py` | every ring cell: the LEF buses, the edge ties (the kit fillers' and corners' Metal1 tie strips, read from the kit GDS, tied to their buses at both edges, as the kit pads do), the pad exits into linkpad_bondpad (Metal2 only, Pad.fR deep: `pad_exit_fingers`), the pair port (the termination abuts the receiver: Metal3..5 lines below the first bus) |
| tool wrappers | `linkpad/verify/` | kit DRC (`run_drc`, `run_drc_batch`: one run over many layouts), kit LVS (verdict parsed: run_lvs.py exits 0 on mismatch; the cell LVS adds the names of the kit's net pairing and a metal check for shorts between named nets, `connect.run_kit_lvs_and_shorts`), Magic PEX (repeatable byte for byte: Magic runs sealed, address randomisation off, an environment of fixed strings only, the kit's Magic set-up copied into a fixed-length scratch folder, so neither HOME, PATH, other variables, the working folder nor where the kit lies moves its heap; a fresh clone re-measures the committed datasheets and Liberty exactly; tests/test_pex.py and the case c-pex-home), abutment arrays (`build_merged`: every cell in one DRC run), originality XOR, the named-number check, the routed pair against the routing rule (`pair_rule`: reads a block database's dump, independent of how the pair was drawn) |
| views | `linkpad/views/` | LEF (pins read back from drawn pin shapes; signal pins' DIRECTION/USE from the family), Verilog per family, Liberty (written by us, read back with liberty-parser); `textdiff` compares a committed file with the text a fresh run writes (words equal, numbers within the stated repeatability) |
| targets | `linkpad/targets.py` + `UNMET.md` | target figures are data in each cell's parameter file; the suite audits every measured figure against them and against the one list of misses |
| ring fill | `linkpad/draw/ringfill.py` | the ring's own fillers and corner: every bus edge to edge (the corner: as Ls), the kit fillers' tie bands tied inside the cell, ptap1 under the iovss and vss bands (their CDLs give the drawn area and perimeter; the kit's do not, so a ring of kit fillers fails whole-chip LVS) |
| families | `linkpad/families/` | the registry; the CLI and the tests take their steps from it |
| blocks | `blocks/<name>/` | OpenROAD-flow-scripts chips sharing one ORFS helper |

## A family

A module in `linkpad/families/` registered in `REGISTRY`, exporting `NAME`, `SCHEMA` (parameter
schema, checked by `linkpad.params`: a bad file names the file, key and allowed range), `draw(p)`,
`measure(cell, p, pex, out_dir, corners)` -> `{figure: {corner: value}}`, `VIEWS`, `verilog()`,
`pins()` and optionally `power_pad()` (the kit pad it sits beside in abutment arrays) and `LEF_CLASS`.

## A cell

`tests/cases/<cell>.toml` is the cell: `[cell] family = "..."`, the family's sections, and
`[targets]` and `[interface] ports` (the .subckt port order the cell LVS holds the CDL to).
`cells/<cell>/` holds what we commit: the hand CDL, LEF, Verilog, Liberty (families with timing
arcs) and DATASHEET.md. `make all` rewrites the LEF/Verilog/Liberty/datasheets; the suite
re-makes them in its own run and fails if they differ from what is committed
(tests/test_views.py, tests/test_committed.py; the exceptions stand in UNMET.md).

## Worked example: adding a clamp

1. Write `tests/cases/linkpad_clamp_xx.toml` with `family = "clamp"`, the sizes, and targets such as
   `ontime_ns = {min = 620, unit = "ns", at = ["tt", "ss"]}`.
2. Write `cells/linkpad_clamp_xx/linkpad_clamp_xx.cdl` by hand.
3. `make views CELL=linkpad_clamp_xx drc lvs` ... or simply `make all`: build, views, DRC, LVS,
   extraction, benches, datasheet.
4. `make test`: the cell joins every registry-driven test by itself (DRC, LVS, views, pins on
   shapes, the merged abutment run, named numbers, targets against UNMET.md).
   A target it misses must be written into UNMET.md with its measured value, or the suite fails.

## The LVDS pair tap (linkpad_lvds_tap)

A ring cell (24 um, family `lvds_tap`) that brings an LVDS pad pair from the ring's pair port up
to the core edge, so a block can route the pair between two pads on chip (an on-chip loopback
from a driver pad to a receiver pad) by docs/routing_rule.md. The pair port runs through it
edge to edge: it sits between linkpad_lvds_term (left) and linkpad_lvds_rx or linkpad_lvds_tx
(right), and the termination still lands on the pad nets. Each pad net rises on a Metal2 strap
(Metal1 under it) beneath the ring buses to the bus gap at y 134..140, climbs a via stack to
TopMetal2 there, and reaches the core edge as one of four TopMetal2 lines at the rule's width
and TM2.b: vss shield, PADP, PADN, vss shield, mirror-symmetric with P and N swapped. The
shields are tied to vss in the cell; the rule ties a shield at the driver end only, so the
receiver-end tap's shield pins are left unrouted. Its nets other than the substrate tie carry
no device, so its LVS is the kit LVS plus `linkpad.verify.connect.run_named_nets` (LVS =
"kit+nets"): the kit LVS purges device-less nets and matched a cut shield. Figures and the
one miss (R at ss) are in cells/linkpad_lvds_tap/DATASHEET.md.

## Tests (cheapest first)

Rules and frame -> named numbers -> views -> primitives (one batch DRC) -> cells (DRC, LVS, PEX shared
per cell within one xdist group) -> the merged abutment run -> benches and targets -> blocks.
Every check has a damaged copy that goes through the same check and must fail it.
