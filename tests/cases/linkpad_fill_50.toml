# linkpad_fill_50: pad-ring filler, 50 um (linkpad/draw/ringfill.py, family linkpad/families/fill.py).
[cell]
name = "linkpad_fill_50"
family = "fill"
sites = 50

[targets]
# the kit fillers' tie strips beside it all reach their ring bus through this cell
untied_strips = {max = 0, unit = "strips", at = ["tt", "ss"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["iovdd", "iovss", "vdd", "vss"]
