# linkpad_clamp_cc_lv: capacitance-coupled 1.2 V rail clamp (vdd to vss), sg13_lv devices.
# Sizes follow studies/clamp/README.md; the hand CDL is cells/linkpad_clamp_cc_lv/.
[cell]
family = "clamp"
name = "linkpad_clamp_cc_lv"
variant = "cc"
hv = false
sites = 30
rail = "vdd"
gnd = "vss"

[main]              # main clamp NMOS: rows x nf fingers of w
w = 10.0
l = 0.13
nf = 34
rows = 6
sbar = 0.6

[spines]
gnd_w = 3.0
rail_w = 3.0
gate_w = 1.0

[cap]               # cap_cmim from rail to node a, in the ring gap above the detector
w = 12.0
l = 2.4
plus = "vdd"
minus = "a"

[devices.MD1]       # a-bleed, diode-connected, cascode with MD2 (seed form)
type = "nmos"
w = 6.0
l = 4.0
D = "a"
G = "a"
S = "d1"
B = "vss"

[devices.MD2]
type = "nmos"
w = 6.0
l = 4.0
D = "d1"
G = "d1"
S = "vss"
B = "vss"

[devices.MS]        # switch: pulls b low while a is high
type = "nmos"
w = 1.5
l = 0.13
D = "b"
G = "a"
S = "vss"
B = "vss"

[devices.MIN]       # 6 fingers: holds the gate below the threshold on the 1 us ramp at ff 125 C
type = "nmos"
row = 1
w = 5.0
l = 0.13
nf = 6
D = "gate"
G = "b"
S = "vss"
B = "vss"

[devices.MX]        # hold path: pulls b low while s is high (rail above the hold level)
type = "nmos"
row = 1
w = 2.0
l = 0.13
D = "b"
G = "s"
S = "vss"
B = "vss"

[devices.MX2]       # hold enable: keeps eb low while s is high
type = "nmos"
row = 1
w = 8.0
l = 0.13
D = "eb"
G = "s"
S = "vss"
B = "vss"

[devices.MSE]       # hold enable: arms (eb low) while node a is high (the coupling cap's trigger)
type = "nmos"
row = 1
w = 3.0
l = 0.13
D = "eb"
G = "a"
S = "vss"
B = "vss"

[devices.RTG]       # substrate tie for the gates of MPU and MPE (antenna: not the ring's ground bus)
type = "ptap"
row = 1
w = 0.6
l = 0.6
A = "gt"

[devices.MIP]
type = "pmos"
row = 2
w = 7.5
l = 0.13
nf = 8
D = "gate"
G = "b"
S = "vdd"
B = "vdd"

[devices.MGP]       # hold enable switch: feeds the level stack while eb is low
type = "pmos"
row = 2
w = 2.0
l = 0.13
D = "h"
G = "eb"
S = "vdd"
B = "vdd"

[devices.MPU]       # weak always-on pull-up of b
type = "pmos"
row = 3
w = 0.47
l = 4.7
D = "b"
G = "gt"
S = "vdd"
B = "vdd"

[devices.MPE]       # weak always-on pull-up of eb (as MPU: MX2/MSE outweigh it 4x / 2x MX)
type = "pmos"
row = 4
w = 0.47
l = 4.7
D = "eb"
G = "gt"
S = "vdd"
B = "vdd"

[devices.MCE]       # PMOS gate capacitor vdd -> eb: eb follows a fast rail edge, so only MSE arms
type = "pmos"
row = 6
w = 2.0
l = 4.0
nf = 2
D = "vdd"
G = "eb"
S = "vdd"
B = "vdd"

[devices.MH]        # level stack: diode-connected, in strong inversion (low TC)
type = "nmos"
row = 5
w = 1.0
l = 2.5
D = "h"
G = "h"
S = "s"
B = "vss"

[devices.RPD]       # level stack load: 3 x 4.3 um rppd in series (sets the hold level), s to gt: the substrate tie RTG, not the ring's vss bus (rppd is poly, which Ant.e follows)
type = "rppd"
row = 5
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
leak_a = {max = 2.62e-08, unit = "A", at = ["tt"]}     # 5x below release 1 (131 nA)
leak_hot_a = {max = 5.2e-6, unit = "A", at = ["ff@125"]}     # 5x below release 1 (26 uA)

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["vdd", "vss", "iovdd", "iovss"]
