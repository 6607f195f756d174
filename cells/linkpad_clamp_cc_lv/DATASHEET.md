# linkpad_clamp_cc_lv

Capacitance-coupled power-rail ESD clamp between `vdd` and `vss` (1.2 V, sg13_lv devices), a 30 um x 180 um slice of the sg13g2_io ring (LEF: `linkpad_clamp_cc_lv.lef`, CLASS BLOCK on sg13g2_ioSite).

Main clamp NMOS: W = 2040 um, L = 0.13 um. Cell area 5400 um^2; detector (everything but the main clamp): 1324 um^2 as placed (band with its wiring tracks), 304 um^2 of devices (sum of device boxes, cap plate included).
Detector area, cc / rc: as placed 1324 / 2448 um^2 = 54 %; devices 304 / 589 um^2 = 52 % (target <= 25 %).

## Measured: large signal, 27 C (Magic extraction with R and C, ngspice, kit models)

| circuit | corner | clamp Vth (V) `vth_v` | on-time, 3 V/5 V pulse (ns) `ontime_ns` | gate dips `dips` | rail, 0.5-1 us of the pulse (V) `pulse_rail_v` | rail at 1.33 A, peak (V) `iforce_rail_v` | settled (V) `iforce_settled_v` | 2 kV HBM, rail max over the discharge (V) `hbm_rail_v` | after 200 ns (V) `hbm_rail_late_v` |
|---|---|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_lv | tt | 0.398 | 1002 | 0 | 1.78 | 1.79 | 1.79 | 1.78 | 1.78 |
| linkpad_clamp_cc_lv | ss | 0.456 | 1001 | 0 | 1.96 | 1.97 | 1.97 | 1.96 | 1.96 |
| linkpad_clamp_cc_lv | ff | 0.342 | 1002 | 0 | 1.61 | 1.63 | 1.63 | 1.61 | 1.61 |
| kit sg13g2_IOPadVdd (pre-layout) | tt | 0.632 | 641 | 0 | 2.89 | 7.90 | 7.82 | 7.59 | 5.03 |
| kit sg13g2_IOPadVdd (pre-layout) | ss | 0.686 | 655 | 0 | 2.91 | 8.25 | 8.15 | 7.96 | 5.18 |
| kit sg13g2_IOPadVdd (pre-layout) | ff | 0.577 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |

## Measured: power-on and leakage, corner x temperature

| circuit | corner | clamp Vth (V) `vth_v` | leakage `leak_a` | back to 2x leakage after a 2 ns power-on (ns) `poweron_return_ns` | 1 us ramp: gate max (V) `ramp_gate_v` | triggers `ramp_trigger` | peak current `ramp_ipeak_a` |
|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_lv | tt@-40 | 0.443 | 4.58 nA | > window (2000) | 0.26 | no | 12.7 uA |
| linkpad_clamp_cc_lv | tt | 0.398 | 132 nA | 214 | 0.25 | no | 70.5 uA |
| linkpad_clamp_cc_lv | tt@125 | 0.321 | 6.94 uA | 75 | 0.26 | no | 907 uA |
| linkpad_clamp_cc_lv | ss@-40 | 0.498 | 605 pA | > window (2000) | 0.29 | no | 13.1 uA |
| linkpad_clamp_cc_lv | ss | 0.456 | 8.6 nA | 966 | 0.27 | no | 21.7 uA |
| linkpad_clamp_cc_lv | ss@125 | 0.384 | 970 nA | 87 | 0.26 | no | 236 uA |
| linkpad_clamp_cc_lv | ff@-40 | 0.388 | 32.2 nA | 875 | 0.23 | no | 26.8 uA |
| linkpad_clamp_cc_lv | ff | 0.342 | 780 nA | 93 | 0.23 | no | 196 uA |
| linkpad_clamp_cc_lv | ff@125 | 0.264 | 26.6 uA | 130 | 0.26 | no | 2.54 mA |
| kit sg13g2_IOPadVdd (pre-layout) | tt@-40 | 0.680 | 362 fA | > window (2000) | 0.28 | no | 5.1 uA |
| kit sg13g2_IOPadVdd (pre-layout) | tt | 0.632 | 18.2 pA | > window (2000) | 0.25 | no | 5.24 uA |
| kit sg13g2_IOPadVdd (pre-layout) | tt@125 | 0.543 | 13 nA | > window (2000) | 0.28 | no | 48.6 uA |
| kit sg13g2_IOPadVdd (pre-layout) | ss@-40 | 0.734 | 348 fA | > window (2000) | 0.31 | no | 5.2 uA |
| kit sg13g2_IOPadVdd (pre-layout) | ss | 0.686 | 5.29 pA | > window (2000) | 0.28 | no | 4.84 uA |
| kit sg13g2_IOPadVdd (pre-layout) | ss@125 | 0.597 | 5.49 nA | > window (2000) | 0.28 | no | 21.5 uA |
| kit sg13g2_IOPadVdd (pre-layout) | ff@-40 | 0.624 | 452 fA | > window (2000) | 0.25 | no | 4.89 uA |
| kit sg13g2_IOPadVdd (pre-layout) | ff | 0.577 | 71 pA | > window (2000) | 0.21 | no | 9.57 uA |
| kit sg13g2_IOPadVdd (pre-layout) | ff@125 | 0.488 | 34.3 nA | > window (2000) | 0.31 | no | 102 uA |

## Targets (from tests/cases/linkpad_clamp_cc_lv.toml; a miss stands in UNMET.md)

| figure | target | at | measured | verdict |
|---|---|---|---|---|
| `ontime_ns` | >= 620 ns | tt, ss | tt: 1002; ss: 1001 | met |
| `dips` | <= 0  | tt, ss | tt: 0; ss: 0 | met |
| `iforce_rail_v` | <= 2.0 V | tt, ss | tt: 1.79; ss: 1.97 | met |
| `hbm_rail_v` | <= 2.0 V | tt, ss | tt: 1.78; ss: 1.96 | met |
| `poweron_return_ns` | <= 1000 ns | tt@-40, tt, tt@125, ss@-40, ss, ss@125, ff@-40, ff, ff@125 | tt@-40: > window (2000) (MISS); tt: 214; tt@125: 75; ss@-40: > window (2000) (MISS); ss: 966; ss@125: 87; ff@-40: 875; ff: 93; ff@125: 130 | **MISSED** |
| `ramp_trigger` | <= 0  | tt@-40, tt, tt@125, ss@-40, ss, ss@125, ff@-40, ff, ff@125 | tt@-40: no; tt: no; tt@125: no; ss@-40: no; ss: no; ss@125: no; ff@-40: no; ff: no; ff@125: no | met |
| `leak_a` | <= 2.62e-08 A | tt | tt: 132 nA (MISS) | **MISSED** |
| `leak_hot_a` | <= 5.2e-06 A | ff@125 | ff@125: 26.6 uA (MISS) | **MISSED** |

Methods:
- Corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs; `ss@-40` = the ss corner at -40 C. Large-signal benches at 27 C.
- Clamp threshold: Id = 1e-07 A * W/L at Vds = 0.1 V on a 10 um device of the main clamp's model and L, at each corner and temperature.
- ESD-like pulse: rail driven through 50 ohm by 3 V, 2 ns edges, 1000 ns flat top. On-time = from the clamp gate's first rise above the threshold to the LAST time it falls below it (watched at a main-clamp finger's extracted gate); dips = how often it fell below and came back (0 is the target).
- 1.33 A (the peak of a 2 kV HBM) forced into the rail, 2 ns edges, 100 ns: rail maximum (turn-on peak included) and settled value. Limit 2.0 V (BVDSSN013 >= 2.0 V, SG13G2_os_process_spec.pdf; PSP has no breakdown or snapback: model figures only).
- 2 kV HBM: 100 pF charged to 2000 V, 1500 ohm, series 7.5 uH (the JS-001 network's stated inductance), other supply grounded, 2000 ns: rail maximum over the whole discharge. If the HBM capacitor still holds more than the limit at the end (the clamp let go and the charge stays on the rail), the figure is '> window'.
- Power-on: rail ramped to nominal in 2 ns by an ideal source; return = time after the ramp until the rail current stays within 2x the DC leakage at that corner and temperature; window 2000 ns. 1 us ramp: triggers = the gate passes the threshold.
- Leakage: DC rail current at nominal supply. Extracted nodes that only capacitors reach (Magic '**FLOATING') get 1e+15 ohm to ground, and every run is checked for a singular matrix, so the DC matrix is not singular.  Where ngspice's Newton, gmin and source stepping still find no DC point it takes its last resort, a 10 us transient from rest whose end stands for the operating point: such a figure is marked in the tables; it is not a DC leakage and differs between extractions of the same layout (nodes that float on fA keep what 10 us left them).
- The ESD-like, 1.33 A and HBM transients carry a 1e14 ohm shunt on every node (ngspice rshunt).
- Stated tolerance (what `make test` re-measures against; printed rounding added): vth_v +-(0.002), ontime_ns +-(2 % + 2), dips exact, pulse_rail_v +-(0.02), iforce_rail_v +-(0.02), iforce_settled_v +-(0.02), hbm_rail_v +-(0.02), hbm_rail_late_v +-(0.02), leak_a +-(3 %), poweron_return_ns +-(2 % + 5), ramp_gate_v +-(0.02), ramp_trigger exact, ramp_ipeak_a +-(5 % + 1e-09).
- Seed paper clamp (130 nm, 1.2 V): about 620 ns on-time.

Extraction: Magic, R and C, 115 resistors, 106 capacitors. Regenerate: `make all` (kit rows: `python -m linkpad.cli kit`).
