# linkpad_pad_vdd

Power pad for the ring's `vdd` bus: 80 um x 180 um on sg13g2_ioSite (LEF `linkpad_pad_vdd.lef`, CLASS PAD POWER), pitch and height from the kit LEF. The bond pad is `linkpad_bondpad`, placed by ORFS's place_bondpad at (5, -70) in the pad's frame; the pad's own LEF pin `vdd` carries the pad-edge shapes.

Rail clamp: place `linkpad_clamp_cc_lv` beside this pad (it abuts the same buses); this cell holds none.

## Measured

| figure | tt | ss | unit |
|---|---|---|---|
| pad net (with bond pad) to substrate and iovss, Magic | 1.8 | 1.8 | pF |
| pad net to vdd / vss / iovdd (those not its own), Magic | 0.565 | 0.565 | pF |
| bond opening centre to pad cell edge | 32.4 | 58.6 | mohm |
| pad cell edge to its Metal3 bus | 133 | 164 | mohm |
| pad-to-bus resistance (sum) | 165 | 222 | mohm |

HBM rail with the pads' wiring in the path (2 kV peak 1.33 A into this pad, out of `linkpad_pad_vss`, clamp `linkpad_clamp_cc_lv` on the buses between them):

| corner | at the clamp = on the buses, what the core sees (V) | drop in both pads' wiring (V) | at the bond pads (V) |
|---|---|---|---|
| tt | 1.79 | 0.595 | 2.385 |
| ss | 1.97 | 0.794 | 2.764 |

The clamp datasheet compares its rail with the 2.0 V the protected core devices stand (BVDSSN013); those devices hang on the buses, on the clamp's side of the pad wiring, so the bond-pad figure is the stress on the package pins, not on the core.

## Methods

- Resistances: computed from the drawn geometry (strip squares, cut counts) with the kit's sheet and via resistances of Magic's ihp-sg13g2 extraction styles (tt: typical, ss: the high-R style); Magic's own extresist crashes on a device-less net with two ports, so it could not be used. Metal2 strips with Metal1 under them as parallel sheets up to the via field (near edge plus a third of it), then the Via2 field; the spreading in the ring bus itself is not included.
- Diodes: the kit ESD models (cornerDIO.lib, the same in every section) on the diode devices of the committed hand CDL (the LVS-matched schematic); forward current forced, capacitance from the admittance at 1 MHz.
- Clamp rail at 1.33 A: from the clamp's DATASHEET.md (its Magic extraction, ngspice).
- Corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs.
- Sign-off: kit DRC (recommended rules and --antenna) 0 markers on the pad alone; LVS against the hand CDL: match; abutment with sg13g2_io cells: 0 markers; equal to a kit cell: none. tests/test_pads.py adds the kit DRC with linkpad_bondpad in place and in a row beside the kit's IOPadVdd and a filler, both orientations.
- Extraction (the pad alone): 3533 resistors, 807 capacitors.

## Targets

- r_pad_bus <= 0.5 ohm at tt, ss

All met.

Regenerate: `make all` (or `python -m linkpad.cli all linkpad_pad_vdd`).
