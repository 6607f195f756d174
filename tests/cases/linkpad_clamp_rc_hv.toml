# linkpad_clamp_rc_hv: conventional RC-detector rail clamp (iovdd to iovss), the comparison
# for linkpad_clamp_cc_hv: same main clamp NMOS; rppd from the rail to x, an NMOS gate
# capacitor from x to ground, three inverters to the clamp gate.
[cell]
family = "clamp"
name = "linkpad_clamp_rc_hv"
variant = "rc"
hv = true
sites = 44
rail = "iovdd"
gnd = "iovss"

[main]
w = 10.0
l = 0.45
nf = 40
taps = "both"
rows = 8
sbar = 0.6

[spines]
gnd_w = 3.0
rail_w = 3.0
gate_w = 1.0

[devices.R]          # 19 x 10.5 um rppd bodies in series
type = "rppd"
w = 0.5
l = 10.5
n = 19
A = "iovdd"
B = "x"

[devices.MC]         # gate capacitor
type = "nmos"
row = 1
w = 20.0
l = 10.0
nf = 2
D = "iovss"
G = "x"
S = "iovss"
B = "iovss"

[devices.MN1]
type = "nmos"
w = 1.0
l = 0.45
D = "y1"
G = "x"
S = "iovss"
B = "iovss"

[devices.MN2]
type = "nmos"
w = 8.0
l = 0.45
nf = 2
D = "y2"
G = "y1"
S = "iovss"
B = "iovss"

[devices.MN3]
type = "nmos"
w = 5.0
l = 0.45
nf = 2
D = "gate"
G = "y2"
S = "iovss"
B = "iovss"

[devices.MP1]
type = "pmos"
row = 2
w = 2.0
l = 0.4
D = "y1"
G = "x"
S = "iovdd"
B = "iovdd"

[devices.MP2]
type = "pmos"
row = 2
w = 2.0
l = 0.4
nf = 2
D = "y2"
G = "y1"
S = "iovdd"
B = "iovdd"

[devices.MP3]
type = "pmos"
row = 2
w = 10.0
l = 0.4
nf = 10
D = "gate"
G = "y2"
S = "iovdd"
B = "iovdd"

# Target figures (compared with the measured ones by the tests; a miss must stand in UNMET.md).
# Figure names are those of linkpad.sim.clamp; corner keys: tt/ss/ff at 27 C, or corner@degC.
[targets]
ontime_ns = {min = 620, unit = "ns", at = ["tt", "ss"]}            # seed paper 000: ~620 ns
dips = {max = 0, unit = "", at = ["tt", "ss"]}                      # gate never drops out while clamping
iforce_rail_v = {max = 5.3, unit = "V", at = ["tt", "ss"]}          # 1.33 A; BVDSSNHV045 >= 5.3 V
hbm_rail_v = {max = 5.3, unit = "V", at = ["tt", "ss"]}             # whole 2 kV HBM discharge
poweron_return_ns = {max = 1000, unit = "ns", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
ramp_trigger = {max = 0, unit = "", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}                    # 1 us power-on ramp: no trigger
leak_a = {max = 1.0e-9, unit = "A", at = ["tt"]}     # release 1: 167 pA (cc), 222 pA (rc)
leak_hot_a = {max = 1.0e-6, unit = "A", at = ["ff@125"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["iovdd", "iovss", "vdd", "vss"]
