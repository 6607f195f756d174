# Figures not yet met

The one list (see linkpad/targets.py). `.ci/run` prints it; the suite fails on a miss
not listed here, or on a listed row that is met. No release is tagged while it holds a row
of either table (linkpad/release.py).

| cell | figure | corner | measured | target |
|---|---|---|---|---|
| linkpad_clamp_cc_hv | poweron_return_ns | ss@-40 | > window | <= 1000 ns |
| linkpad_clamp_cc_lv | poweron_return_ns | tt@-40 | > window | <= 1000 ns |
| linkpad_clamp_cc_lv | poweron_return_ns | ss@-40 | > window | <= 1000 ns |
| linkpad_clamp_cc_lv | leak_a | tt | 1.32e-07 | <= 2.62e-08 A |
| linkpad_clamp_cc_lv | leak_hot_a | ff@125 | 2.66e-05 | <= 5.2e-06 A |
| linkpad_clamp_rc_hv | dips | ss | 7 | <= 0 |
| linkpad_clamp_rc_hv | hbm_rail_v | tt | 5.38 | <= 5.3 V |
| linkpad_clamp_rc_hv | hbm_rail_v | ss | 5.66 | <= 5.3 V |
| linkpad_clamp_rc_hv | poweron_return_ns | tt@-40 | > window | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | tt | > window | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | tt@125 | 1097 | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | ss@-40 | > window | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | ss | > window | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | ss@125 | 1418 | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | ff@-40 | > window | <= 1000 ns |
| linkpad_clamp_rc_hv | poweron_return_ns | ff | 1729 | <= 1000 ns |
| linkpad_clamp_rc_lv | dips | tt | 100 | <= 0 |
| linkpad_clamp_rc_lv | dips | ss | 131 | <= 0 |
| linkpad_clamp_rc_lv | leak_a | tt | 2.1e-07 | <= 4.16e-08 A |
| linkpad_clamp_rc_lv | leak_hot_a | ff@125 | 2.72e-05 | <= 5.2e-06 A |
| linkpad_lvds_rx | hysteresis_mv | tt@-40 | 0.038 | >= 1 mV |
| linkpad_lvds_rx | hysteresis_mv | tt | 0.054 | >= 1 mV |
| linkpad_lvds_rx | hysteresis_mv | tt@125 | 0.072 | >= 1 mV |
| linkpad_lvds_rx | hysteresis_mv | ss@-40 | 0.014 | >= 1 mV |
| linkpad_lvds_rx | hysteresis_mv | ss | 0.022 | >= 1 mV |
| linkpad_lvds_rx | hysteresis_mv | ss@125 | 0.036 | >= 1 mV |
| linkpad_lvds_tap | r_padp | ss | 2.367 | <= 2 ohm |
| linkpad_lvds_tap | r_padn | ss | 2.361 | <= 2 ohm |
| lvds_demo | sta_setup_slack_ns | ss | -0.347 | >= 0 ns |
| lvds_demo | sta_rate_gbps | tt | 0.55 | >= 2 Gb/s |
| lvds_demo | sta_rate_gbps | ss | 0.426 | >= 1.5 Gb/s |

Checks of the specification that CI (`make test`) does not run, each with its reason:

| cell | not run in CI | scope | reason |
|---|---|---|---|
| linkpad_clamp_cc_hv | DATASHEET.md re-measured and compared | the whole corner grid and the kit clamp's rows (tests/test_clamps.py re-measures the pulse at tt, 1.33 A and HBM at ss, the grid figures at ff@125) | the grid's benches took 720 s and the kit rows 148 s on one core (python -m linkpad.cli measure / kit hv, tree f6e38fd, 2026-12-17); together with this table's other rows it would take make test (2214 s on a417efb) past the 60 min budget |
| linkpad_clamp_rc_lv | DATASHEET.md re-measured and compared | every figure, the kit clamp's rows | the grid's benches took 787 s on one core (python -m linkpad.cli measure, tree f6e38fd, 2026-12-17; that run gave the committed sheet again, every line); together with this table's other rows it would take make test (2214 s on a417efb) past the 60 min budget |
| linkpad_clamp_rc_hv | DATASHEET.md re-measured and compared | every figure, the kit clamp's rows | its benches at the datasheet's grid: the ff pulse and HBM transients alone ran 6 and 7.4 min on one core (python -m linkpad.cli measure, tree f6e38fd, 2026-12-17; the grid was stopped at 14 min); `python -m linkpad.cli all` of the cell took 551 s on 2 cores (tree 74aacb4, 2026-12-18); together with this table's other rows it would take make test (2214 s on a417efb) past the 60 min budget |
| linkpad_lvds_tx | DATASHEET.md rate-scan rows re-measured | the 8 rows of the PRBS-7 rate scan at tt and ss (every other line of the sheet is compared) | 7 PRBS-7 runs of the extracted driver, beside its figures' own runs; together with this table's other rows it would take make test (2214 s on a417efb) past the 60 min budget |
| linkpad_lvds_rx | DATASHEET.md rsil rows re-measured | the 9 rows of max rate with and without the rsil, -3 dB, ringing and overshoot at tt and ss (every other line of the sheet is compared) | 16 PRBS-7 runs (about 60 s each) and 8 AC and step runs (step about 40 s) on one core (python -m linkpad.sim.lvds_rx characterise, tree f6e38fd, 2026-12-17); together with this table's other rows it would take make test (2214 s on a417efb) past the 60 min budget |
| lvds_demo | the demonstrator chip: ORFS flow, whole-chip DRC and LVS, STA, extracted loop | the block that uses every cell | its own session, `make demo`: 3498 s on 2 cores (a95d23f, 2026-12-17); beside make test it does not fit the 60 min budget |
