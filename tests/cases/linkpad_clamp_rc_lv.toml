# linkpad_clamp_rc_lv: conventional RC-detector rail clamp (vdd to vss), the comparison
# for linkpad_clamp_cc_lv: same main clamp NMOS; rppd from the rail to x, an NMOS gate
# capacitor from x to ground, three inverters to the clamp gate.
[cell]
family = "clamp"
name = "linkpad_clamp_rc_lv"
variant = "rc"
hv = false
sites = 40
rail = "vdd"
gnd = "vss"

[main]
w = 10.0
l = 0.13
nf = 34
rows = 6
sbar = 0.6

[spines]
gnd_w = 3.0
rail_w = 3.0
gate_w = 1.0

[devices.R]          # 9 x 10.5 um rppd bodies in series (the hold path covers the HBM tail: a shorter RC)
type = "rppd"
w = 0.5
l = 10.5
n = 9
A = "vdd"
B = "x"

[devices.MC]         # gate capacitor
type = "nmos"
row = 1
w = 10.0
l = 10.0
nf = 2
D = "vss"
G = "x"
S = "vss"
B = "vss"

[devices.MN1]
type = "nmos"
row = 2
w = 1.0
l = 0.13
D = "y1"
G = "x"
S = "vss"
B = "vss"

[devices.MN2]
type = "nmos"
row = 2
w = 2.0
l = 0.13
nf = 2
D = "y2"
G = "y1"
S = "vss"
B = "vss"

[devices.MN3]
type = "nmos"
row = 2
w = 5.0
l = 0.13
nf = 2
D = "gate"
G = "y2"
S = "vss"
B = "vss"

[devices.MP1]
type = "pmos"
row = 3
w = 2.0
l = 0.13
D = "y1"
G = "x"
S = "vdd"
B = "vdd"

[devices.MP2]
type = "pmos"
row = 3
w = 4.0
l = 0.13
nf = 2
D = "y2"
G = "y1"
S = "vdd"
B = "vdd"

[devices.MP3]
type = "pmos"
row = 3
w = 7.5
l = 0.13
nf = 8
D = "gate"
G = "y2"
S = "vdd"
B = "vdd"

[devices.MCM]        # Miller cap gate -> x (NMOS, inverted while clamping): damps the loop (dips remain, UNMET)
type = "nmos"
row = 2
w = 10.0
l = 2.0
nf = 2
D = "x"
G = "gate"
S = "x"
B = "vss"

[devices.MX]        # hold path: pulls x low while s is high (rail above the hold level)
type = "nmos"
row = 4
w = 4.0
l = 0.13
D = "x"
G = "s"
S = "vss"
B = "vss"

[devices.MX2]       # hold enable: keeps eb low while s is high
type = "nmos"
row = 4
w = 8.0
l = 0.13
D = "eb"
G = "s"
S = "vss"
B = "vss"

[devices.MSE]       # hold enable: arms (eb low) while the clamp gate is on
type = "nmos"
row = 4
w = 4.0
l = 0.13
D = "eb"
G = "gate"
S = "vss"
B = "vss"

[devices.MH]        # level stack: diode-connected, in strong inversion (low TC)
type = "nmos"
row = 4
w = 1.0
l = 2.5
D = "h"
G = "h"
S = "s"
B = "vss"

[devices.RTG]       # substrate tie for MPE's gate (antenna: not the ring's ground bus)
type = "ptap"
row = 4
w = 0.6
l = 0.6
A = "gt"

[devices.MGP]       # hold enable switch: feeds the level stack while eb is low
type = "pmos"
row = 5
w = 2.0
l = 0.13
D = "h"
G = "eb"
S = "vdd"
B = "vdd"

[devices.MPE]       # weak always-on pull-up of eb
type = "pmos"
row = 5
w = 0.47
l = 4.7
D = "eb"
G = "gt"
S = "vdd"
B = "vdd"

[devices.RPD]       # level stack load: 3 x 4.3 um rppd in series (sets the hold level), s to gt: the substrate tie RTG, not the ring's vss bus (rppd is poly, which Ant.e follows)
type = "rppd"
row = 6
w = 0.5
l = 4.3
n = 3
A = "s"
B = "gt"


# Target figures (compared with the measured ones by the tests; a miss must stand in UNMET.md).
# Figure names are those of linkpad.sim.clamp; corner keys: tt/ss/ff at 27 C, or corner@degC.
[targets]
ontime_ns = {min = 620, unit = "ns", at = ["tt", "ss"]}            # seed paper 000: ~620 ns
dips = {max = 0, unit = "", at = ["tt", "ss"]}                      # gate never drops out while clamping
iforce_rail_v = {max = 2.0, unit = "V", at = ["tt", "ss"]}          # 1.33 A; BVDSSN013 >= 2.0 V
hbm_rail_v = {max = 2.0, unit = "V", at = ["tt", "ss"]}             # whole 2 kV HBM discharge
poweron_return_ns = {max = 1000, unit = "ns", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
ramp_trigger = {max = 0, unit = "", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}                    # 1 us power-on ramp: no trigger
leak_a = {max = 4.16e-08, unit = "A", at = ["tt"]}     # 5x below release 1 (208 nA)
leak_hot_a = {max = 5.2e-6, unit = "A", at = ["ff@125"]}     # 5x below release 1 (26 uA)

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["vdd", "vss", "iovdd", "iovss"]
