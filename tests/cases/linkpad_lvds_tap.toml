# linkpad_lvds_tap: the LVDS pair tap, the pair port (PADP, PADN) brought up to the core edge on
# TopMetal2 between two vss shields, for an on-chip pad-to-pad route by docs/routing_rule.md.
# Hand CDL: cells/linkpad_lvds_tap/linkpad_lvds_tap.cdl (only the substrate tie is a device).
[cell]
name = "linkpad_lvds_tap"
family = "lvds_tap"
sites = 24

[layout]
core_w = 3.0        # TopMetal2 width of the core-edge lines (shield, PADP, PADN, shield): the routing
                    # rule's width, tests/cases/shield_study.toml [point] width (checked by tests/test_lvds_tap.py)
strap_w = 10.1      # Metal2 strap width (Metal1 under it), pair port to the gap: sets r_padp/r_padn
