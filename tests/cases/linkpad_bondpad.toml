# linkpad_bondpad: wire-bond pad drawn from the kit's Pad rules (linkpad/draw/bondpad.py),
# sized and placed as ORFS's place_bondpad places the platform's bondpad_70x70.
[cell]
family = "bondpad"
name = "linkpad_bondpad"

[targets]
c_sub = {max = 0.3e-12, unit = "F", at = ["tt"]}
r_series_m2 = {max = 0.5, unit = "ohm", at = ["tt", "ss"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["pad"]
