# linkpad_clamp_cc_hv: capacitance-coupled 3.3 V rail clamp (iovdd to iovss), sg13_hv devices.
# Sizes follow cells/clamp_sim/RESULTS.md; the hand CDL is cells/linkpad_clamp_cc_hv/.
[cell]
name = "linkpad_clamp_cc_hv"
variant = "cc"
hv = true
sites = 30
rail = "iovdd"
gnd = "iovss"

[main]              # main clamp NMOS: rows x nf fingers of w
w = 10.0
l = 0.45
nf = 20
rows = 8
sbar = 0.6

[spines]
gnd_w = 3.0
rail_w = 3.0
gate_w = 1.0

[cap]               # cap_cmim from rail to node a, in the ring gap above the detector
w = 4.0
l = 2.4
plus = "iovdd"
minus = "a"

[devices.MD1]
type = "nmos"
w = 0.5
l = 2.0
D = "a"
G = "a"
S = "d1"
B = "iovss"

[devices.MD2]
type = "nmos"
w = 0.5
l = 2.0
D = "d1"
G = "d1"
S = "iovss"
B = "iovss"

[devices.MS]
type = "nmos"
w = 1.0
l = 0.45
D = "b"
G = "a"
S = "iovss"
B = "iovss"

[devices.MIN]
type = "nmos"
w = 5.0
l = 0.45
nf = 2
D = "gate"
G = "b"
S = "iovss"
B = "iovss"

[devices.MPU]
type = "pmos"
row = 1
w = 0.5
l = 4.0
D = "b"
G = "iovss"
S = "iovdd"
B = "iovdd"

[devices.MIP]
type = "pmos"
row = 2
w = 10.0
l = 0.4
nf = 10
D = "gate"
G = "b"
S = "iovdd"
B = "iovdd"
