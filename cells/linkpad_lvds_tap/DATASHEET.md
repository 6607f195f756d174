# linkpad_lvds_tap

LVDS pair tap: 24 um x 180 um slice of the sg13g2_io ring (24 sg13g2_ioSite sites; LEF `linkpad_lvds_tap.lef`, CLASS BLOCK) that brings the pad pair PADP/PADN from the ring's pair port up to the core edge on TopMetal2, so that a block can route the pair between two pads on chip: an on-chip loopback from a driver pad to a receiver pad across the die, by the routing rule of docs/routing_rule.md (TopMetal2 lines 3 um wide at TM2.b, a grounded TopMetal2 shield of the same width at TM2.b on each side, the shield tied to ground at the driver end only).

## What it is for, and how it is placed

- The pair port (Metal3..Metal5 lines between the die edge and the first ring buses, draw/ring.pair_port) runs through the cell from edge to edge: the cell abuts linkpad_lvds_rx's left edge (or linkpad_lvds_tx's, same port) on its right, and linkpad_lvds_term's right edge on its left, and passes the pair on, so the termination still sits on the pad nets. No wire is routed to the pads themselves (ORFS routes no net that holds a bond pad); the block routes from this cell's core-edge pins instead.
- At the core edge (y = 180), TopMetal2, left to right: shield (vss), PADP, PADN, shield (vss), each 3 um wide at TM2.b = 2 um, centred and mirror-symmetric except that P and N swap: placed mirrored about its vertical axis, the cell presents shield, PADN, PADP, shield. Route the pair and its two shields straight on from these four pins, at the same widths and spaces.
- The shields are tied to the ring's vss here (TopVia2 onto the TopMetal1 vss bus). The rule ties a shield at the driver (near) end only: at the far (receiver) end, stop the routed shields short of that tap's two vss pins and leave them unconnected, or the shield is tied at both ends (docs/routing_rule.md: worse for short runs on the top metals).

## Pins (LEF)

- PADP: pair-port line, Metal3, Metal4, Metal5, RECT 0.000 3.800 24.000 6.400; core edge, TopMetal2, RECT 8.000 178.000 11.000 180.000.
- PADN: pair-port line, Metal3, Metal4, Metal5, RECT 0.000 0.600 24.000 3.200; core edge, TopMetal2, RECT 13.000 178.000 16.000 180.000.
- vss: the ring buses, plus the shields at the core edge, TopMetal2, RECT 3.000 178.000 6.000 180.000 and RECT 18.000 178.000 21.000 180.000.
- iovdd, iovss, vdd: the ring buses (from the kit LEF). TopMetal2 below the core-edge pins is obstruction (the lines and their landings); Metal1, Metal2 and Via1 are obstructed over the cell.

## Inside

Each pair-port line takes a Metal2 strap 10.1 um wide (Metal1 under it, Via1-stitched, and a Metal2/Metal1 foot along the line with Via2 over its length; PADN's narrows to 5 um at its outer side where it crosses PADP's line band, so PADP's foot runs on past it) up under the ring buses to the gap between them at y 134..140 (the LEF buses: the first gap on Metal3..TopMetal1 with TopMetal2 free above it), where a via stack Metal2 -> TopMetal2 sits (landings Mn.f from the buses on Metal2..Metal5, TM1.b on TopMetal1; one row of TopVia2, all a 6 um gap holds). PADP's strap is on the left, PADN's on the right. A ptap1 strip under the Metal3 vss bus (RT1 in the hand CDL) ties the substrate: the one device.

## Measured (Magic extraction, ngspice)

| figure | what | tt | ss | unit |
|---|---|---|---|---|
| `r_padp` | PADP, pair port (worse end) to core pin | 1.589 | 2.367 | ohm |
| `r_padn` | PADN, pair port (worse end) to core pin | 1.604 | 2.361 | ohm |
| `r_padp_left` | PADP from the left-edge end | 1.476 | 2.22 | ohm |
| `r_padp_right` | PADP from the right-edge end | 1.589 | 2.367 | ohm |
| `r_padn_left` | PADN from the left-edge end | 1.604 | 2.361 | ohm |
| `r_padn_right` | PADN from the right-edge end | 1.527 | 2.282 | ohm |
| `c_padp` | PADP to ground (all but PADN) | 173.9 | 190.2 | fF |
| `c_padn` | PADN to ground (all but PADP) | 172.5 | 188.4 | fF |
| `c_pn` | PADP to PADN | 30.19 | 33.71 | fF |

- Corners: Magic's extraction styles carry the kit's wiring corners: tt the default, ss `ngspice(hrhc)` (high R, high C). No temperature: Magic's sheet and via values have no TC.
- Resistance: I = 1 mA forced from the core pin to the pair-port end (V / I). Magic makes the two pin places of a net one port node; the bench splits it again (linkpad/sim/lvds_tap.py). The pair-port end is the line's end at the left edge, and, from a mirrored copy, at the right edge; r_padp / r_padn is the worse one. The receiver or driver abuts on the right.
- Capacitance: AC at 100 MHz on an extraction without the R network (Magic's extresist adds every coupling capacitor to both nets' substrate C as well: RTimothyEdwards/magic#550), one pad net driven, every other net at AC ground.
- Where the resistance goes: node voltages of the extracted network, PADP from the right-edge end at ss (2.37 ohm when this drawing was measured): 0.50 ohm in the pair-port line (Metal3..Metal5 alone over PADN's neck) and into the strap, 0.78 in the strap under the buses (Metal2 and Metal1, 10.1 um), 0.13 in the gap's Via2..Via4, 0.96 in TopVia1 + TopVia2 + TopMetal2 (the 6 um gap holds one row of five TopVia2 a net, 2.2 ohm a cut in the hrhc style). The 2 ohm target is met at tt and not at ss in a 24 um slice (UNMET.md). PADN's neck where it crosses PADP's line band (layout.cross_w) trades the two nets at ss (PADP right end / PADN left end, ohm): full 10.1 um 2.51 / 2.28, 8 um 2.45 / 2.29, 6 um 2.40 / 2.34, 4 um 2.35 / 2.39; 5 um is drawn. The full-width version of this drawing 32 sites wide measured 2.05 ohm at ss (PADP, worse end), 40 sites 1.83 ohm. Tried and not kept: PADN crossing PADP's band on Metal1 alone: PADP 2.29 but PADN 2.57 ohm at ss.

Sign-off: kit DRC (recommended and --antenna rules) 0 markers; LVS: the kit LVS against the hand CDL (the tie) and the named-net check (linkpad.verify.connect.run_named_nets: PADP, PADN each one net, the shields on the vss bus): match; abutment with sg13g2_io cells: 0 markers; equal to a kit cell: none. Extraction: 3120 resistors, 1678 capacitors.

## Targets

- r_padp <= 2 ohm at tt, ss
- r_padn <= 2 ohm at tt, ss
- c_padp <= 2.036e-13 F at tt, ss
- c_padn <= 2.036e-13 F at tt, ss
- c_pn <= 1.168e-13 F at tt, ss

Missed (UNMET.md): r_padp ss = 2.367403; r_padn ss = 2.361401

Regenerate: `python -m linkpad.cli datasheet linkpad_lvds_tap` (or `make all`).
