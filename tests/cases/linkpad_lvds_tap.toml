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
cross_w = 5.0       # PADN's strap where it crosses PADP's pair-port line band: PADP's foot runs on past it

# Figures on the Magic extraction (linkpad/sim/lvds_tap.py): tt = Magic's default wiring values,
# ss = its 'ngspice(hrhc)' style (high R, high C); no temperature (Magic's values have no TC).
# r_padp / r_padn: DC resistance from the pair port (the worse of the two side-edge ends) to the
# net's core-edge pin.  c_padp / c_padn: each net's capacitance to everything but its partner
# (ring nets, shields, substrate); c_pn: PADP to PADN.
# Ceilings from the routing rule (docs/routing_rule.md, TopMetal2 3 um at TM2.b): a tap loads a
# pad net by no more than 2 mm of the rule's own shielded line, 2 mm being the longest pair the
# rule was measured and found sound for: to ground 2 x (Cg 43.4 + Cc 58.4 to its shield) fF/mm
# = 203.6 fF; P to N 2 x Cc 58.4 fF/mm = 116.8 fF (tests/test_lvds_tap.py reads them back from
# the rule's table).  Resistance: the mission's 2 ohm a path.
[targets]
r_padp = {max = 2.0, unit = "ohm", at = ["tt", "ss"]}
r_padn = {max = 2.0, unit = "ohm", at = ["tt", "ss"]}
c_padp = {max = 203.6e-15, unit = "F", at = ["tt", "ss"]}
c_padn = {max = 203.6e-15, unit = "F", at = ["tt", "ss"]}
c_pn = {max = 116.8e-15, unit = "F", at = ["tt", "ss"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["PADP", "PADN", "iovdd", "iovss", "vdd", "vss"]
