# linkpad_lvds_term: 100 ohm LVDS termination, two 50 ohm rppd legs (PADP-CT, CT-PADN),
# each two w 6.14 x l 2 um bodies in parallel (issue 12's pre-layout device was one
# w 10 x l 3.6 um body, 100.5 ohm typical).  Hand CDL: cells/linkpad_lvds_term/linkpad_lvds_term.cdl.
[cell]
name = "linkpad_lvds_term"
family = "lvds_term"
sites = 24

[layout]
riser_w = 3.0       # Metal2 riser width over the resistor heads (um)
leg_gap = 2.0       # Metal1 head to head between the legs (um)
body_gap = 1.0      # between parallel bodies of a leg (>= 2 Sal.c + Sal.b = 0.82)
y0 = 10.0           # lower edge of the first body: next to the pair port at the die edge (draw/ring.pair_port)

[devices.R1]
type = "rppd"
w = 6.14
l = 2.0
A = "PADP"
B = "CT"

[devices.R2]
type = "rppd"
w = 6.14
l = 2.0
A = "PADP"
B = "CT"

[devices.R3]
type = "rppd"
w = 6.14
l = 2.0
A = "CT"
B = "PADN"

[devices.R4]
type = "rppd"
w = 6.14
l = 2.0
A = "CT"
B = "PADN"

# Resistances on the extracted netlist (Magic, R and C), DC: linkpad/sim/lvds_dc.py.
# Corners tt/ss/ff = the kit grouping in linkpad/sim/ngspice.py (res_typ/res_wcs/res_bcs);
# 'tt@-40' style keys are the -40 and 125 C points.
[targets]
r_diff = {min = 90.0, max = 110.0, unit = "ohm", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
r_leg_p = {min = 45.0, max = 55.0, unit = "ohm", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
r_leg_n = {min = 45.0, max = 55.0, unit = "ohm", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["PADP", "PADN", "CT", "iovdd", "iovss", "vdd", "vss"]
