# linkpad_lvds_bias: LVDS bias cell, Vgs/R self-biased reference (rppd) and mirrors, 3.3 V.
# Hand CDL: cells/linkpad_lvds_bias/linkpad_lvds_bias.cdl (same devices, W there = w x nf).
# Sizing: studies/lvds_bias/ (MM1 W/L 1 at 10 uA sits near the hv NMOS zero-TC point).
[cell]
name = "linkpad_lvds_bias"
family = "lvds_bias"
sites = 80

[layout]
spine_w = 2.0       # iovss / iovdd Metal2 spines (um)
riser_w = 1.0       # output risers to the core-edge pins (um)
gap = 2.0           # between devices in a row (pmos rows add NW.b1 - 1.0)

[output]
current_ua = 100.0  # stated output current, sourced by each of IB_TX0/1 and IB_RX0/1

[devices.R0]        # reference resistor: 9 x (w 1, l 22.2) rppd in series, x to ground (rg)
type = "rppd"
w = 1.0
l = 22.2
n = 9
row = 1
A = "x"
B = "rg"

[devices.RTR]       # the reference's ground: a substrate tie of its own, not the ring's iovss
type = "ptap"       # bus. The rppd body is poly, which the antenna rules (Ant.e) follow: with
row = 1             # B on iovss, MM1's gate (x) carried the whole ring's iovss metal (demo:
w = 2.0             # 2 markers a layer, Metal3..TopMetal2). 10 uA through this tie.
l = 0.6
A = "rg"

[devices.MTX0]
type = "pmos"
w = 8.0
l = 2.0
nf = 5
row = 0
D = "IB_TX0"
G = "a"
S = "iovdd"
B = "iovdd"
[devices.MTX1]
type = "pmos"
w = 8.0
l = 2.0
nf = 5
row = 0
D = "IB_TX1"
G = "a"
S = "iovdd"
B = "iovdd"
[devices.MM1]
type = "nmos"
w = 2.0
l = 2.0
nf = 1
row = 1
D = "y"
G = "x"
S = "iovss"
B = "iovss"

[devices.MM2]
type = "nmos"
w = 8.0
l = 1.0
nf = 1
row = 1
D = "a"
G = "y"
S = "x"
B = "iovss"

[devices.MN3]
type = "nmos"
w = 2.1
l = 2.0
nf = 1
row = 1
D = "ng"
G = "ng"
S = "iovss"
B = "iovss"

[devices.MS2]
type = "nmos"
w = 1.0
l = 1.0
nf = 1
row = 1
D = "a"
G = "st"
S = "iovss"
B = "iovss"

[devices.MS3]
type = "nmos"
w = 2.0
l = 1.0
nf = 1
row = 1
D = "st"
G = "ng"
S = "iovss"
B = "iovss"

[devices.MP1]
type = "pmos"
w = 8.0
l = 2.0
nf = 1
row = 2
D = "a"
G = "a"
S = "iovdd"
B = "iovdd"

[devices.MP2]
type = "pmos"
w = 4.0
l = 2.0
nf = 1
row = 2
D = "y"
G = "a"
S = "iovdd"
B = "iovdd"

[devices.MP3]
type = "pmos"
w = 4.0
l = 2.0
nf = 1
row = 2
D = "ng"
G = "a"
S = "iovdd"
B = "iovdd"

[devices.MS1]
type = "pmos"
w = 0.5
l = 10.0
nf = 1
row = 2
D = "st"
G = "gt"
S = "iovdd"
B = "iovdd"

[devices.RTG]       # substrate tie for MS1's gate (antenna: not the ring's ground bus)
type = "ptap"
row = 2
w = 0.6
l = 0.6
A = "gt"

[devices.MRX0]
type = "pmos"
w = 8.0
l = 2.0
nf = 5
row = 3
D = "IB_RX0"
G = "a"
S = "iovdd"
B = "iovdd"

[devices.MRX1]
type = "pmos"
w = 8.0
l = 2.0
nf = 5
row = 3
D = "IB_RX1"
G = "a"
S = "iovdd"
B = "iovdd"

# Figures on the extracted netlist (Magic, R and C), DC: linkpad/sim/lvds_dc.py.  Outputs held
# at 1.1 V (the driver's and receiver's IBIAS: a diode-connected 3.3 V NMOS to iovss);
# *_far: at the top of the stated compliance range, 2.3 V.
# Corners tt/ss/ff = the kit grouping in linkpad/sim/ngspice.py; 'tt@-40' = -40 C.
[targets]
i_ib_tx0 = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_tx0_far = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_tx1 = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_tx1_far = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_rx0 = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_rx0_far = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_rx1 = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
i_ib_rx1_far = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
startup_ratio = {min = 0.98, max = 1.02, unit = "", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}
# Start-up from the zero-current state, on the hand CDL (pre-layout: the extracted netlist's node
# names are not stable enough to force that state): IB_TX0 current 1 us after leaving it.
cdl_i_start_1us = {min = 85e-6, max = 115e-6, unit = "A", at = ["tt", "ss", "ff", "tt@-40", "tt@125", "ss@-40", "ss@125", "ff@-40", "ff@125"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["IB_TX0", "IB_TX1", "IB_RX0", "IB_RX1", "iovdd", "iovss", "vdd", "vss"]
