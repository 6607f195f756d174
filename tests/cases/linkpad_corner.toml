# linkpad_corner: pad-ring corner (linkpad/draw/ringfill.py, family linkpad/families/corner.py).
[cell]
name = "linkpad_corner"
family = "corner"

[targets]
# the tie strips of a kit filler abutting its right edge all reach their ring bus through it
untied_strips = {max = 0, unit = "strips", at = ["tt", "ss"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["iovdd", "iovss", "vdd", "vss"]
