# linkpad_pad_vss: power pad for the ring's vss bus (linkpad/families/pad.py).
[cell]
family = "pad"
name = "linkpad_pad_vss"
net = "vss"

[trunk]             # parallel Metal2 strips over the pad pin span (each <= Slt.c wide)
strips = 3

[diodes]            # vss pad only: units of each cross-domain diode (iovss->vss, vss->iovdd)
n = 2

[targets]            # one pad's wiring drops < 0.67 V at the 1.33 A HBM peak; the core sees the bus
r_pad_bus = {max = 0.5, unit = "ohm", at = ["tt", "ss"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["iovdd", "iovss", "vdd", "vss"]
