# linkpad_lvds_tx: LVDS driver pad pair (PADP, PADN on two 80 um pad pitches), 3.3 V current-
# steering H-bridge with CMFB; sizes in the hand CDL cells/linkpad_lvds_tx/linkpad_lvds_tx.cdl.
# Figures are measured on the Magic-extracted netlist (plus the kit ESD diode models) with
# 1 nH bond wire + 2 pF per pad and 100 ohm differential termination (linkpad/sim/lvds.py).
[cell]
family = "lvds_tx"
name = "linkpad_lvds_tx"

[bench]
ibias_ua = 100.0        # ideal IBIAS source until linkpad_lvds_bias drives it
rate_tt = 2.0e9
rate_ss = 1.5e9
rate_power = 1.0e9
nbits = 127

[targets]
vod = {min = 0.25, max = 0.45, unit = "V", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
vod_max = {min = 0.25, max = 0.45, unit = "V", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
vos_lo = {min = 1.125, max = 1.375, unit = "V", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
vos_hi = {min = 1.125, max = 1.375, unit = "V", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
dvod = {max = 0.05, unit = "V", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
dvos = {max = 0.05, unit = "V", at = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125", "ff@-40", "ff", "ff@125"]}
vos_pp = {max = 0.15, unit = "V", at = ["tt", "ss"]}
eye_h = {min = 0.1, unit = "V", at = ["tt", "ss"]}          # at rate_tt (tt), rate_ss (ss)
eye_w = {min = 0.5, unit = "UI", at = ["tt", "ss"]}
isc = {max = 0.024, unit = "A", at = ["tt", "ss"]}
i_off = {max = 1.0e-6, unit = "A", at = ["tt", "ss"]}      # EN low, iovdd + vdd, 27 C
power_1g = {max = 0.03, unit = "W", at = ["tt", "ss"]}     # reported figure; bound = our budget
logic_mismatches = {max = 0, unit = "samples", at = ["tt", "ss"]}   # extracted netlist vs Verilog model (tests/test_lvds_tx.py)

[interface]
# the .subckt line of the hand CDL, in order: the order a positional netlist relies on (checked by the cell LVS)
ports = ["A", "EN", "IBIAS", "PADP", "PADN", "iovdd", "iovss", "vdd", "vss"]
