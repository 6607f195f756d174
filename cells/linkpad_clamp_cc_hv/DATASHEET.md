# linkpad_clamp_cc_hv

Capacitance-coupled power-rail ESD clamp between `iovdd` and `iovss` (3.3 V, sg13_hv devices), a 44 um x 180 um slice of the sg13g2_io ring (LEF: `linkpad_clamp_cc_hv.lef`, CLASS BLOCK on sg13g2_ioSite).

Main clamp NMOS: W = 3200 um, L = 0.45 um. Cell area 7920 um^2; detector (everything but the main clamp): 1338 um^2 as placed (band with its wiring tracks), 332 um^2 of devices (sum of device boxes, cap plate included).
Detector area, cc / rc: as placed 1338 / 2370 um^2 = 56 %; devices 332 / 947 um^2 = 35 % (target <= 25 %).

## Measured: large signal, 27 C (Magic extraction with R and C, ngspice, kit models)

| circuit | corner | clamp Vth (V) `vth_v` | on-time, 3 V/5 V pulse (ns) `ontime_ns` | gate dips `dips` | rail, 0.5-1 us of the pulse (V) `pulse_rail_v` | rail at 1.33 A, peak (V) `iforce_rail_v` | settled (V) `iforce_settled_v` | 2 kV HBM, rail max over the discharge (V) `hbm_rail_v` | after 200 ns (V) `hbm_rail_late_v` |
|---|---|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_hv | tt | 0.618 | 757 | 0 | 5.00 | 4.76 | 3.54 | 4.16 | 1.73 |
| linkpad_clamp_cc_hv | ss | 0.688 | 726 | 0 | 5.00 | 4.93 | 3.79 | 4.34 | 1.84 |
| linkpad_clamp_cc_hv | ff | 0.547 | 798 | 0 | 5.00 | 4.60 | 3.34 | 3.97 | 1.64 |
| kit sg13g2_IOPadIOVdd (pre-layout) | tt | 0.632 | 872 | 0 | 4.20 | 7.90 | 7.82 | 7.59 | 5.03 |
| kit sg13g2_IOPadIOVdd (pre-layout) | ss | 0.686 | 892 | 0 | 4.24 | 8.25 | 8.15 | 7.96 | 5.18 |
| kit sg13g2_IOPadIOVdd (pre-layout) | ff | 0.577 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |

## Measured: power-on and leakage, corner x temperature

| circuit | corner | clamp Vth (V) `vth_v` | leakage `leak_a` | back to 2x leakage after a 2 ns power-on (ns) `poweron_return_ns` | 1 us ramp: gate max (V) `ramp_gate_v` | triggers `ramp_trigger` | peak current `ramp_ipeak_a` |
|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_hv | tt@-40 | 0.662 | 127 pA (no DC point: ngspice's transient-op fallback, not a leakage) | 784 (against that current) | 0.33 | no | 18.6 uA |
| linkpad_clamp_cc_hv | tt | 0.618 | 295 pA | 883 | 0.31 | no | 19.9 uA |
| linkpad_clamp_cc_hv | tt@125 | 0.535 | 92.6 nA | 775 | 0.35 | no | 56.7 uA |
| linkpad_clamp_cc_hv | ss@-40 | 0.732 | 8.9 pA | > window (2000) | 0.36 | no | 19.3 uA |
| linkpad_clamp_cc_hv | ss | 0.688 | 57.5 pA | 877 | 0.34 | no | 18.4 uA |
| linkpad_clamp_cc_hv | ss@125 | 0.607 | 23.7 nA | 804 | 0.35 | no | 32.9 uA |
| linkpad_clamp_cc_hv | ff@-40 | 0.591 | 110 pA | 943 | 0.30 | no | 18.5 uA |
| linkpad_clamp_cc_hv | ff | 0.547 | 2.04 nA | 887 | 0.28 | no | 23.7 uA |
| linkpad_clamp_cc_hv | ff@125 | 0.463 | 378 nA | 774 | 0.38 | no | 279 uA |
| kit sg13g2_IOPadIOVdd (pre-layout) | tt@-40 | 0.680 | 10.1 pA | > window (2000) | 1.34 | yes | 48.2 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | tt | 0.632 | 89.8 pA | > window (2000) | 1.82 | yes | 105 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | tt@125 | 0.543 | 19.1 nA | > window (2000) | 2.16 | yes | 125 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ss@-40 | 0.734 | 1.27 pA | > window (2000) | 1.45 | yes | 52.9 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ss | 0.686 | 11.4 pA | > window (2000) | 1.95 | yes | 107 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ss@125 | 0.597 | 8.16 nA | > window (2000) | 2.30 | yes | 126 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ff@-40 | 0.624 | 336 pA | > window (2000) | 1.21 | yes | 41.9 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ff | 0.577 | 1.06 nA | > window (2000) | 1.69 | yes | 99.2 mA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ff@125 | 0.488 | 51.2 nA | > window (2000) | 2.02 | yes | 120 mA |

## Targets (from tests/cases/linkpad_clamp_cc_hv.toml; a miss stands in UNMET.md)

| figure | target | at | measured | verdict |
|---|---|---|---|---|
| `ontime_ns` | >= 620 ns | tt, ss | tt: 757; ss: 726 | met |
| `dips` | <= 0  | tt, ss | tt: 0; ss: 0 | met |
| `iforce_rail_v` | <= 5.3 V | tt, ss | tt: 4.76; ss: 4.93 | met |
| `hbm_rail_v` | <= 5.3 V | tt, ss | tt: 4.16; ss: 4.34 | met |
| `poweron_return_ns` | <= 1000 ns | tt@-40, tt, tt@125, ss@-40, ss, ss@125, ff@-40, ff, ff@125 | tt@-40: 784 (judged against a current that is not a DC leakage); tt: 883; tt@125: 775; ss@-40: > window (2000) (MISS); ss: 877; ss@125: 804; ff@-40: 943; ff: 887; ff@125: 774 | **MISSED** |
| `ramp_trigger` | <= 0  | tt@-40, tt, tt@125, ss@-40, ss, ss@125, ff@-40, ff, ff@125 | tt@-40: no; tt: no; tt@125: no; ss@-40: no; ss: no; ss@125: no; ff@-40: no; ff: no; ff@125: no | met |
| `leak_a` | <= 1e-09 A | tt | tt: 295 pA | met |
| `leak_hot_a` | <= 1e-06 A | ff@125 | ff@125: 378 nA | met |

Methods:
- Corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs; `ss@-40` = the ss corner at -40 C. Large-signal benches at 27 C.
- Clamp threshold: Id = 1e-07 A * W/L at Vds = 0.1 V on a 10 um device of the main clamp's model and L, at each corner and temperature.
- ESD-like pulse: rail driven through 50 ohm by 5 V, 2 ns edges, 1000 ns flat top. On-time = from the clamp gate's first rise above the threshold to the LAST time it falls below it (watched at a main-clamp finger's extracted gate); dips = how often it fell below and came back (0 is the target).
- 1.33 A (the peak of a 2 kV HBM) forced into the rail, 2 ns edges, 100 ns: rail maximum (turn-on peak included) and settled value. Limit 5.3 V (BVDSSNHV045 >= 5.3 V, SG13G2_os_process_spec.pdf; PSP has no breakdown or snapback: model figures only).
- 2 kV HBM: 100 pF charged to 2000 V, 1500 ohm, series 7.5 uH (the JS-001 network's stated inductance), other supply grounded, 2000 ns: rail maximum over the whole discharge. If the HBM capacitor still holds more than the limit at the end (the clamp let go and the charge stays on the rail), the figure is '> window'.
- Power-on: rail ramped to nominal in 2 ns by an ideal source; return = time after the ramp until the rail current stays within 2x the DC leakage at that corner and temperature; window 2000 ns. 1 us ramp: triggers = the gate passes the threshold.
- Leakage: DC rail current at nominal supply. Extracted nodes that only capacitors reach (Magic '**FLOATING') get 1e+15 ohm to ground, and every run is checked for a singular matrix, so the DC matrix is not singular.  Where ngspice's Newton, gmin and source stepping still find no DC point it takes its last resort, a 10 us transient from rest whose end stands for the operating point: such a figure is marked in the tables; it is not a DC leakage and differs between extractions of the same layout (nodes that float on fA keep what 10 us left them).
- The ESD-like, 1.33 A and HBM transients carry a 1e14 ohm shunt on every node (ngspice rshunt).
- Stated tolerance (what `make test` re-measures against; printed rounding added): vth_v +-(0.002), ontime_ns +-(2 % + 2), dips exact, pulse_rail_v +-(0.02), iforce_rail_v +-(0.02), iforce_settled_v +-(0.02), hbm_rail_v +-(0.02), hbm_rail_late_v +-(0.02), leak_a +-(3 %), poweron_return_ns +-(2 % + 5), ramp_gate_v +-(0.02), ramp_trigger exact, ramp_ipeak_a +-(5 % + 1e-09).
- Seed paper clamp (130 nm, 1.2 V): about 620 ns on-time.

Extraction: Magic, R and C, 3293 resistors, 1184 capacitors. Regenerate: `make all` (kit rows: `python -m linkpad.cli kit`).
