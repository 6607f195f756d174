# CI report

`.ci/run` (= `make test`, then UNMET.md) on a clean clone of main, pinned to two cores:

    git clone <main> ci && cd ci && taskset -c 0,1 bash .ci/run

| date | commit | tests | verdict | wall (2 cores) |
|---|---|---|---|---|
| 2026-12-18 | fa1d807 | 650 | all passed (HOME of 31 characters) | 2301 s (38.4 min; pytest 2281 s; cores 0,1; the run below on cores 2,3) |
| 2026-12-18 | fa1d807 | 650 | all passed (HOME of 7 characters, TMPDIR of its own) | 2283 s (38.1 min; pytest 2266 s; cores 2,3) |
| 2026-12-18 | d994842 | 648 | all passed (HOME of 31 characters; docs over a417efb) | 1989 s (33.2 min; pytest 1974 s; cores 0,1) |
| 2026-12-18 | a417efb | 648 | all passed (HOME of 31 characters) | 2214 s (36.9 min; pytest 2196 s; cores 0,1; host loaded: the run below on cores 2,3, a clean-clone `make all` on cores 4-7) |
| 2026-12-18 | a417efb | 648 | all passed (HOME of 7 characters, TMPDIR of its own) | 2207 s (36.8 min; pytest 2189 s; cores 2,3; same host load) |
| 2026-12-18 | 67da49d | 648 | 643 passed, 5 failed: test_pex.py's environment tests (a working folder of fixed length 70 was shorter than CI's pytest base folder; mended in a417efb) | 2050 s (34.2 min; cores 0,1; a clean-clone `make all` on cores 4-7) |
| 2026-12-17 | fce99d8 | 638 | 632 passed, 6 failed: test_liberty_independent.py's driver ss parameter (the operating point A = 0, EN = 1 with -10 uA into the pads found no solution on this run's extraction: gmin and source stepping failed; it passed on three runs of another extraction) and the five damaged copies that share its simulation | 5058 s (84 min; pytest 5021 s; cores 0,1; host loaded by other runs on cores 2-7) |
| 2026-12-17 | b517be1 | 617 | 610 passed, 7 failed (the named-number check on the driver's capacitance edge, the make-release test without a git committer, the clamps cc_hv and rc_lv re-measured on their whole grid: mended or taken out in 5ef164a and fce99d8) | 7011 s (117 min; pytest 6970 s, 13418 s summed over the 2 workers; cores 0,1; host loaded by other runs on cores 2-7) |
| 2026-12-17 | 675c484 | 476 | all passed | 2764 s (46.1 min; pytest 2737 s, 5451 s summed over the 2 workers; cores 4,5; host loaded, see below) |
| 2026-12-17 | a95d23f | 476 | all passed | 2799 s (46.7 min; pytest 2744 s, 5463 s summed; cores 0,1; host loaded) |
| 2026-12-17 | 5718a68 | 476 | 475 passed, 1 failed (test_numbers: a constant's rule named on the next comment line; fixed in edc3280) | 2210 s (36.8 min; cores 6,7) |
| 2026-12-17 | b13a08e | 430 | all passed | 2877 s (48.0 min; pytest 2845 s, 5660 s summed over the 2 workers; host loaded, see below) |
| 2026-12-17 | cf182c6 | 430 | all passed | 2228 s (37.1 min; pytest 2207 s, 4386 s summed; host loaded) |
| 2026-12-17 | 4bba8a1 | 428 | all passed | 1611 s (26.9 min; pytest 1597 s, 3182 s summed over the 2 workers) |
| 2026-12-16 | 558bd86 | 426 | all passed | 1696 s (28.3 min) |
| 2026-12-16 | 3266325 | 425 | all passed | 2117 s (35.3 min; pytest 2103 s, 4189 s summed over the 2 workers) |
| 2026-12-16 | 954a3ec | 364 | all passed | 1411 s (23.5 min) |

**Inside the specification's budget (60 min on 2 cores) again since a417efb** (37 min on
a417efb and 38 min on fa1d807, both HOME lengths; the same tests as fce99d8's run plus this change's: the sealed extraction's
environments and damaged copies, the case c-pex-home, the two benches on other extractions).
Why fce99d8's run took 84 min and a417efb's 37 min was not measured: besides those tests the
product differs too (Magic runs sealed, the clamp benches' retries, the independent bench's
pinned sweep), and the runs shared their hosts with other loads.
Over the budget from b517be1 to fce99d8. The run of b517be1 took
117 min, near CI's hard stop of 120 min: it re-made the committed views (a fresh Liberty
characterisation of both timing cells, 2 x 640 s for the driver alone on one core), ran an
independent Liberty bench, and re-measured datasheets whole. fce99d8 takes out of make test
what cost most and stands in UNMET.md: the driver's rate scan, the receiver's rsil runs, and
the clamps' whole grids but cc_lv's (about 3000 s summed); its clean-clone run took 84 min,
still over the budget, and failed 6 tests (table). Before b517be1 the runs were inside the
budget, with 14 min to spare on 675c484. The 476 tests of 2026-12-17's last runs are the 430 before plus the pair
tap (its family, named-net LVS, abutment and targets), the routing rule's OpenROAD form
(tests/test_pair_rule.py) and the tap | driver abutment. The runs of a95d23f and 675c484
overlapped each other and a `make demo` (cores 2,3), each on its own two cores. The run of
5718a68 shared the host with the demonstrator's session and a cell `make all`. The venv install is part of the figure (a clean clone has none). The two
runs of 2026-12-17 shared the host with a fresh-clone `make all` (cores 0-3), `make demo`
(cores 6,7) and cell re-measures (cores 2,3). Their two cores were their own, but the
figures are 1.4-1.8x the quiet-host run of 4bba8a1 (1611 s), and the slowest tests below
(kit DRC runs) grew by the same factor. So budget for about 30 min on a quiet 2-core machine
and about 50 min on a busy one. The rise since 954a3ec: six more cells (the ring fillers and
corner: build, DRC, LVS, abutment, ties, views and targets each) and the larger abutment run,
plus waits for a shared result, which count in the waiting test's time.

Commit 3266325 at `-n 4` (`taskset -c 4-7 bash .ci/run`, as a host with more cores runs it):
425 passed, 1107 s. Workers never share a folder: `conftest.cached` runs each build,
extraction and measurement once per run under a file lock (tests/test_cache.py), and tests
without a group of their own run in their module's group. (The CI run on record before this
failed at `-n 8` when two workers ran the demo's logic cases into one folder.)

Slowest tests in the a417efb run (cores 0,1; seconds on one worker, waits for a shared result included): test_committed.py::test_committed_datasheet_equals_this_runs_rendering[linkpad_lvds_tap]: 526 s, test_committed.py::test_committed_driver_datasheet_equals_this_runs_measurement: 375 s, test_lvds_tx.py::test_liberty_halved_delay_damage: 373 s, test_pads.py::test_pad_drc_antenna_clean_with_bondpad[linkpad_pad_vdd]: 284 s, test_committed.py::test_comparison_catches_a_rise_fall_swap[ss]: 221 s.

Slowest tests in the 675c484 run: test_lvds_tx.py::test_pad_capacitance_measured 871 s,
test_abutment.py::test_abutment_with_kit_io_cells[linkpad_clamp_cc_hv] 855 s,
test_pads.py::test_pad_drc_antenna_clean_with_bondpad[linkpad_pad_vdd] 522 s,
test_targets.py::test_figures_met_or_listed[linkpad_lvds_rx] 333 s,
test_lvds_rx.py::test_drc_catches_a_spacing_cut 267 s.

`make demo` (its own session, not in CI) on a clean clone of a95d23f, `taskset -c 2,3 make demo
NUM_CORES=2`: 10 passed, 3498 s (the chip 1564 s, the rest the on-chip and board loops).

Slowest tests in the b13a08e run (seconds on one worker, waits for a shared result included):

| test | s |
|---|---|
| test_abutment.py::test_abutment_with_kit_io_cells[linkpad_clamp_cc_hv] | 1022 |
| test_lvds_tx.py::test_pad_capacitance_measured | 851 |
| test_pads.py::test_pad_drc_antenna_clean_with_bondpad[linkpad_pad_vdd] | 424 |
| test_targets.py::test_figures_met_or_listed[linkpad_lvds_rx] | 349 |
| test_lvds_rx.py::test_drc_catches_a_spacing_cut | 341 |
| test_damage.py::test_spacing_below_rule_fails_drc | 332 |
| test_cells.py::test_drc_clean_recommended_and_antenna[linkpad_lvds_rx] | 166 |
| test_lvds_rx.py::test_extracted_matches_verilog_model[tt] | 119 |
| test_cells.py::test_drc_clean_recommended_and_antenna[linkpad_lvds_tx] | 103 |
| test_lvds_tx.py::test_liberty_arc_resimulated | 84 |

Every run writes the same table for itself, with each test's verdict and seconds and each
damaged copy with its check, to `build/tests/ci-report.md` (tests/conftest.py).

## Not in `make test`

The demonstrator chip (`make demo`: ORFS flow, whole-chip kit DRC with antenna, whole-chip
LVS, STA, extracted loop) is its own pytest session, `tests/test_demo_chip.py`. On a clean clone
of b13a08e it gave 9 passed in 2613 s (43.6 min) on 2 cores (`taskset -c 6,7 make demo
NUM_CORES=2`, loaded host; 1501 s on 4bba8a1 on a quieter one). Beside `make test` it does not
fit the 60-minute budget on two cores. Its figures are audited against
tests/cases/lvds_demo.toml and UNMET.md exactly as the cells' are; blocks/lvds_demo/README.md
gives the latest run.
