# linkpad_clamp_cc_lv

Capacitance-coupled power-rail ESD clamp between `vdd` and `vss` (1.2 V, sg13_lv devices), a 30 um x 180 um slice of the sg13g2_io ring (LEF: `linkpad_clamp_cc_lv.lef`, CLASS BLOCK on sg13g2_ioSite).

Main clamp NMOS: W = 2040 um, L = 0.13 um. Cell area 5400 um^2; detector (everything but the main clamp): 1028 um^2 as placed (band with its wiring tracks), 112 um^2 of devices (sum of device boxes, cap plate included).
Detector area, cc / rc: as placed 1028 / 1900 um^2 = 54 %; devices 112 / 612 um^2 = 18 % (target <= 25 %).

## Measured (Magic extraction with R and C, ngspice 45, kit models)

| circuit | corner | clamp Vth (V) | on-time, 3 V/5 V pulse (ns) | rail, 0.5-1 us (V) | rail at 1.33 A | back to 2x leak after 2 ns ramp (ns) | after 100 ns ramp (ns) | 1 us ramp triggers (gate max) | leakage 27 C | 125 C |
|---|---|---|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_lv | tt | 0.398 | 703  | 2.89 | 1.52 V | 645 | 621 | no (0.22 V) | 131 nA | 6.9 uA |
| linkpad_clamp_cc_lv | ss | 0.456 | 954  | 2.38 | 1.58 V | 3322 | 3297 | no (0.25 V) | 8.33 nA | 964 nA |
| kit sg13g2_IOPadVdd (pre-layout) | tt | 0.632 | 641  | 2.89 | 7.90 V | 5000 | 5000 | no (0.25 V) | 18.1 pA | 13 nA |
| kit sg13g2_IOPadVdd (pre-layout) | ss | 0.686 | 656  | 2.91 | 8.25 V | 5000 | 5000 | no (0.28 V) | 5.25 pA | 5.49 nA |
- 1.33 A, tt: rail 1.52 V against the limit 2.0 V (BVDSSN013 >= 2.0 V, SG13G2_os_process_spec.pdf): within.
- 1.33 A, ss: rail 1.58 V against the limit 2.0 V (BVDSSN013 >= 2.0 V, SG13G2_os_process_spec.pdf): within.

Methods:
- Clamp threshold: Id = 1e-07 A * W/L at |Vds| = 0.1 V, 27 C, sg13_lv_nmos L=0.13 um (constant current, on a 10 um device of the extracted clamp's model and L at that corner).
- ESD-like: rail driven through 50 ohm by a 3 V pulse, 2 ns rise, held 1 us; on-time = time the clamp gate (watched at a main-clamp finger's extracted gate) stays above the threshold.
- 1.33 A (the peak of a 2 kV HBM) forced into the rail for 150 ns; the limit to compare with is the gate oxide of the protected 1.2 V devices (PSP has no breakdown or snapback: model figures only).
- Power-on: rail ramped to nominal in 2 ns, 100 ns and 1 us; return = time after the ramp until the rail current stays within 2x its DC leakage.
- Corners: tt = mos_tt, res_typ, cap_typ; ss = mos_ss, res_wcs, cap_typ.
- The ESD-like and 1.33 A transients carry a 1e14 ohm shunt on every node (ngspice rshunt) so that no extraction makes them abort; leakage and power-on run without it.
- Repeatability: Magic's extresist does not build the same resistor network on every run (sub-node assignment varies), which moves the on-time by about 1 % (seen: 651 vs 658 ns, rc_lv ss); figures here hold to +-2 %, which is what `make test` re-measures them against.
- Seed paper clamp (130 nm, 1.2 V): about 620 ns on-time: compared against, not a pass mark.
- Targets (reported whether met or not): on-time >= 620 ns (tt, ss); back to 2x leakage within 1 us of a 2 ns power-on; no trigger on a 1 us power-on ramp; detector area <= 25 % of the RC cell's.

Extraction: {'seconds': 0.9, 'resistors': 91, 'capacitors': 63}. Regenerate: `python -m linkpad.cli measure linkpad_clamp_cc_lv` then `python -m linkpad.cli report`.
