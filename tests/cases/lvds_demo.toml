# The LVDS demonstrator chip (blocks/lvds_demo): its sign-off figures against targets.
# Measured by `blocks/lvds_demo/demo.py all` (results.json -> demo.figures) and the extracted
# loop bench (linkpad/sim/demo.py); audited by tests/test_demo.py through linkpad.targets,
# misses listed in UNMET.md under the name lvds_demo. Corner "chip" = one whole-chip run
# (DRC and LVS have no process corner).
[block]
name = "lvds_demo"
top = "lvds_demo_top"

[targets]
# kit DRC of the merged 6_final.gds, --no_density, recommended rules on, --antenna: all markers
drc_markers = {max = 0, unit = "markers", at = ["chip"]}
# of them, the markers in or touching a linkpad cell's instance box
drc_markers_linkpad = {max = 0, unit = "markers", at = ["chip"]}
# whole-chip kit LVS (deep): nets + devices + pins + subcircuits the .lvsdb cross-reference of
# the top circuit leaves unmatched (linkpad.verify.lvs.unmatched)
lvs_unmatched = {max = 0, unit = "items", at = ["chip"]}
# linkpad cells whose LVS out of the merged GDS fails, as a cell or clipped in place
lvs_cells_mismatched = {max = 0, unit = "cells", at = ["chip"]}
# OpenSTA on the routed core + SPEF with our cells' Liberty, at the rate the chip demonstrates
# (RATE_GBPS, default 0.5 Gb/s = the core clock)
sta_setup_slack_ns = {min = 0, unit = "ns", at = ["tt", "ss"]}
sta_hold_slack_ns = {min = 0, unit = "ns", at = ["tt", "ss"]}
# the bit rate the routed core closes at (1 / (period - worst setup slack)): the chip's loop
# runs at the core clock, so this is the rate the demonstrator can show
sta_rate_gbps = [{min = 2.0, unit = "Gb/s", at = ["tt"]}, {min = 1.5, unit = "Gb/s", at = ["ss"]}]
# the chip's extracted loop, on chip (issue 14: driver -> tap -> routed pair -> tap ->
# termination -> receiver): highest swept rate with zero errors (linkpad/sim/demo.py)
loop_max_rate_gbps = [{min = 2.0, unit = "Gb/s", at = ["tt"]}, {min = 1.5, unit = "Gb/s", at = ["ss"]}]
# the same cells over a board (driver -> package -> 10 cm line -> package -> termination ->
# receiver): what a link between two chips asks of them
board_loop_max_rate_gbps = [{min = 2.0, unit = "Gb/s", at = ["tt"]}, {min = 1.5, unit = "Gb/s", at = ["ss"]}]
# the on-chip pair read back from the final database against the routing rule
# (docs/routing_rule.md; linkpad/verify/pair_rule.py): pair boxes off the rule's layer or
# width (and vias or router wiring on the pair's nets); pair length without its partner and
# the shield each at the rule's space; shield lines tied at the driver-end tap (both) and at
# the receiver-end tap (none: the rule ties the shield at the near end only)
pair_offrule_boxes = {max = 0, unit = "boxes", at = ["chip"]}
pair_offrule_um = {max = 0, unit = "um", at = ["chip"]}
shield_near_ties = {min = 2, unit = "ties", at = ["chip"]}
shield_far_ties = {max = 0, unit = "ties", at = ["chip"]}
# the routed length inside the range the rule was measured over (shield_study.toml lengths)
pair_length_um = {min = 100, max = 2000, unit = "um", at = ["chip"]}
