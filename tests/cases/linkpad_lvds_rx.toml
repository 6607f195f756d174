# linkpad_lvds_rx: LVDS receiver pad pair.  Hand CDL: cells/linkpad_lvds_rx/linkpad_lvds_rx.cdl
# (device sizes here must match it: LVS checks).  W per finger here, total W in the CDL.
# Rows of the device block, bottom to top: 0 hv nmos, 1 hv pmos (iovdd), 2 hv pmos input
# pair (well tied to ps), 3 lv nmos, 4 lv pmos.
[cell]
family = "lvds_rx"
name = "linkpad_lvds_rx"
sites = 160                 # two pads at the 80 um pitch

[input]
rsil_w = 1.0                # rsil low-pass per input (issue 12: 200 ohm, w 1, l 28)
rsil_l = 28.0
esd_units = 2               # kit 2 kV diode stripes per pad and per rail (linkpad/draw/diode.py)

[devices.MB0]
type = "nmos"
hv = true
row = 0
w = 5.0
l = 1.0
nf = 2
D = "IBIAS"
G = "IBIAS"
S = "iovss"
B = "iovss"

[devices.MTN]         # x6 of MB0: 600 uA tail (x2 before 2026-12-16: the demo loop missed 2 Gb/s at tt)
type = "nmos"
hv = true
row = 0
w = 5.0
l = 1.0
nf = 12
D = "tn"
G = "IBIAS"
S = "iovss"
B = "iovss"

[devices.MBP]
type = "nmos"
hv = true
row = 0
w = 5.0
l = 1.0
nf = 2
D = "pb"
G = "IBIAS"
S = "iovss"
B = "iovss"

[devices.MN1]
type = "nmos"
hv = true
row = 0
w = 5.0
l = 0.45
nf = 2
D = "d1"
G = "INP"
S = "tn"
B = "iovss"

[devices.MN2]
type = "nmos"
hv = true
row = 0
w = 5.0
l = 0.45
nf = 2
D = "d2"
G = "INN"
S = "tn"
B = "iovss"

[devices.MPB]         # 2 fingers against MTP's 12: 600 uA PMOS tail from MBP's 100 uA
type = "pmos"
hv = true
row = 1
w = 5.0
l = 1.0
nf = 2
D = "pb"
G = "pb"
S = "iovdd"
B = "iovdd"

[devices.MTP]
type = "pmos"
hv = true
row = 1
w = 5.0
l = 1.0
nf = 12
D = "ps"
G = "pb"
S = "iovdd"
B = "iovdd"

[devices.MD1]
type = "pmos"
hv = true
row = 2
w = 5.0
l = 0.4
nf = 2
D = "d1"
G = "d1"
S = "iovdd"
B = "iovdd"

[devices.MM1]
type = "pmos"
hv = true
row = 2
w = 5.0
l = 0.4
nf = 2
D = "A"
G = "d1"
S = "iovdd"
B = "iovdd"

[devices.MD2]
type = "pmos"
hv = true
row = 2
w = 5.0
l = 0.4
nf = 2
D = "d2"
G = "d2"
S = "iovdd"
B = "iovdd"

[devices.MM2]
type = "pmos"
hv = true
row = 2
w = 5.0
l = 0.4
nf = 2
D = "B"
G = "d2"
S = "iovdd"
B = "iovdd"

[devices.MP1]
type = "pmos"
hv = true
row = 3
w = 5.0
l = 0.4
nf = 4
D = "B"
G = "INP"
S = "ps"
B = "ps"

[devices.MP2]
type = "pmos"
hv = true
row = 3
w = 5.0
l = 0.4
nf = 4
D = "A"
G = "INN"
S = "ps"
B = "ps"

[devices.MLA]
type = "nmos"
hv = false
row = 4
w = 2.0
l = 0.13
nf = 2
D = "A"
G = "A"
S = "vss"
B = "vss"

[devices.MCA]         # cross-coupled 3 um against the 4 um diodes: no latch (fast); static hysteresis under 0.1 mV (DATASHEET.md)
type = "nmos"
hv = false
row = 4
w = 1.5
l = 0.13
nf = 2
D = "A"
G = "B"
S = "vss"
B = "vss"

[devices.MCB]
type = "nmos"
hv = false
row = 4
w = 1.5
l = 0.13
nf = 2
D = "B"
G = "A"
S = "vss"
B = "vss"

[devices.MLB]
type = "nmos"
hv = false
row = 4
w = 2.0
l = 0.13
nf = 2
D = "B"
G = "B"
S = "vss"
B = "vss"

[devices.MXA]         # 2.8 um: X/Z current kept near the old one (core power <= 0.5 mW with the x3 tails)
type = "nmos"
hv = false
row = 4
w = 1.4
l = 0.13
nf = 2
D = "X"
G = "A"
S = "vss"
B = "vss"

[devices.MXB]
type = "nmos"
hv = false
row = 4
w = 1.4
l = 0.13
nf = 2
D = "Z"
G = "B"
S = "vss"
B = "vss"

[devices.MI1N]
type = "nmos"
hv = false
row = 5
w = 4.0
l = 0.13
D = "XB"
G = "X"
S = "vss"
B = "vss"

[devices.MNA2]
type = "nmos"
hv = false
row = 5
w = 4.0
l = 0.13
D = "n1"
G = "EN"
S = "vss"
B = "vss"

[devices.MNA1]
type = "nmos"
hv = false
row = 5
w = 4.0
l = 0.13
D = "NY"
G = "XB"
S = "n1"
B = "vss"

[devices.MI2N]
type = "nmos"
hv = false
row = 5
w = 4.0
l = 0.13
D = "Y"
G = "NY"
S = "vss"
B = "vss"

[devices.MPZ]
type = "pmos"
hv = false
row = 6
w = 4.0
l = 0.13
nf = 2
D = "Z"
G = "Z"
S = "vdd"
B = "vdd"

[devices.MPX]
type = "pmos"
hv = false
row = 6
w = 4.0
l = 0.13
nf = 2
D = "X"
G = "Z"
S = "vdd"
B = "vdd"

[devices.MI1P]
type = "pmos"
hv = false
row = 6
w = 4.0
l = 0.13
D = "XB"
G = "X"
S = "vdd"
B = "vdd"

[devices.MPA1]
type = "pmos"
hv = false
row = 7
w = 4.0
l = 0.13
nf = 2
D = "NY"
G = "XB"
S = "vdd"
B = "vdd"

[devices.MPA2]
type = "pmos"
hv = false
row = 7
w = 4.0
l = 0.13
D = "NY"
G = "EN"
S = "vdd"
B = "vdd"

[devices.MI2P]
type = "pmos"
hv = false
row = 7
w = 4.0
l = 0.13
nf = 2
D = "Y"
G = "NY"
S = "vdd"
B = "vdd"

[targets]
# corner keys: tt / ss at 27 C, 'ss@125' style for the temperature grid (-40, 27, 125 C)
sensitivity_mv = {max = 50.0, unit = "mV", at = ["tt", "ss", "tt@-40", "tt@125", "ss@-40", "ss@125"]}
hysteresis_mv = {min = 1.0, unit = "mV", at = ["tt", "ss", "tt@-40", "tt@125", "ss@-40", "ss@125"]}
input_current_ua = {max = 20.0, unit = "uA", at = ["tt", "ss", "tt@-40", "tt@125", "ss@-40", "ss@125"]}
prbs7_errors_2g = {max = 0, unit = "errors", at = ["tt"]}
prbs7_errors_1g5 = {max = 0, unit = "errors", at = ["ss", "ss@125"]}
dcd_ps = {max = 50.0, unit = "ps", at = ["tt", "ss"]}
power_core_1g_mw = {max = 0.5, unit = "mW", at = ["tt", "ss"]}

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["PADP", "PADN", "Y", "EN", "IBIAS", "iovdd", "iovss", "vdd", "vss"]
