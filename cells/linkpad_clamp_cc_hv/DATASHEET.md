# linkpad_clamp_cc_hv

Capacitance-coupled power-rail ESD clamp between `iovdd` and `iovss` (3.3 V, sg13_hv devices), a 30 um x 180 um slice of the sg13g2_io ring (LEF: `linkpad_clamp_cc_hv.lef`, CLASS BLOCK on sg13g2_ioSite).

Main clamp NMOS: W = 1600 um, L = 0.45 um. Cell area 5400 um^2; detector (everything but the main clamp): 793 um^2 as placed (band with its wiring tracks), 261 um^2 of devices (sum of device boxes, cap plate included).
Detector area, cc / rc: as placed 793 / 2095 um^2 = 38 %; devices 261 / 936 um^2 = 28 % (target <= 25 %).

## Measured (Magic extraction with R and C, ngspice 45, kit models)

| circuit | corner | clamp Vth (V) | on-time, 3 V/5 V pulse (ns) | rail, 0.5-1 us (V) | rail at 1.33 A | back to 2x leak after 2 ns ramp (ns) | after 100 ns ramp (ns) | 1 us ramp triggers (gate max) | leakage 27 C | 125 C |
|---|---|---|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_hv | tt | 0.618 | 168  | 5.00 | 8.44 V | 627 | 417 | no (0.33 V) | 167 pA | 48.7 nA |
| linkpad_clamp_cc_hv | ss | 0.688 | 135  | 5.00 | 9.75 V | 3353 | 504 | no (0.35 V) | 33.9 pA | 12.8 nA |
| kit sg13g2_IOPadIOVdd (pre-layout) | tt | 0.632 | 872  | 4.20 | 7.90 V | 5000 | 5000 | yes (1.82 V) | 89.7 pA | 19.1 nA |
| kit sg13g2_IOPadIOVdd (pre-layout) | ss | 0.686 | 893  | 4.24 | 8.25 V | 5000 | 5000 | yes (1.95 V) | 11.3 pA | 8.16 nA |
- 1.33 A, tt: rail 8.44 V against the limit 5.3 V (BVDSSNHV045 >= 5.3 V, SG13G2_os_process_spec.pdf): OVER the limit.
- 1.33 A, ss: rail 9.75 V against the limit 5.3 V (BVDSSNHV045 >= 5.3 V, SG13G2_os_process_spec.pdf): OVER the limit.

Methods:
- Clamp threshold: Id = 1e-07 A * W/L at |Vds| = 0.1 V, 27 C, sg13_hv_nmos L=0.45 um (constant current, on a 10 um device of the extracted clamp's model and L at that corner).
- ESD-like: rail driven through 50 ohm by a 5 V pulse, 2 ns rise, held 1 us; on-time = time the clamp gate (watched at a main-clamp finger's extracted gate) stays above the threshold.
- 1.33 A (the peak of a 2 kV HBM) forced into the rail for 150 ns; the limit to compare with is the gate oxide of the protected 3.3 V devices (PSP has no breakdown or snapback: model figures only).
- Power-on: rail ramped to nominal in 2 ns, 100 ns and 1 us; return = time after the ramp until the rail current stays within 2x its DC leakage.
- Corners: tt = mos_tt, res_typ, cap_typ; ss = mos_ss, res_wcs, cap_typ.
- The ESD-like and 1.33 A transients carry a 1e14 ohm shunt on every node (ngspice rshunt) so that no extraction makes them abort; leakage and power-on run without it.
- Repeatability: Magic's extresist does not build the same resistor network on every run (sub-node assignment varies), which moves the on-time by about 1 % (seen: 651 vs 658 ns, rc_lv ss); figures here hold to +-2 %, which is what `make test` re-measures them against.
- Seed paper clamp (130 nm, 1.2 V): about 620 ns on-time: compared against, not a pass mark.
- Targets (reported whether met or not): on-time >= 620 ns (tt, ss); back to 2x leakage within 1 us of a 2 ns power-on; no trigger on a 1 us power-on ramp; detector area <= 25 % of the RC cell's.

Extraction: {'seconds': 3.0, 'resistors': 2337, 'capacitors': 746}. Regenerate: `python -m linkpad.cli measure linkpad_clamp_cc_hv` then `python -m linkpad.cli report`.
