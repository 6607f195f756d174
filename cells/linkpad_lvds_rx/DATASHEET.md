# linkpad_lvds_rx: LVDS receiver pad pair

Two pad pitches (160 x 180 um, 160 sg13g2_ioSite sites): PADP at the left pad pin, PADN at the
right, each with two kit 2 kV ESD stripes to iovss and two to iovdd (linkpad/draw/diode.py) and a
200 ohm rsil (w 1, l 28 um) into a complementary hv input stage (NMOS and PMOS pairs, 3.3 V) whose
currents are decided in 1.2 V lv devices (diode loads beside a smaller cross-coupled pair), then
inverter / NAND(EN) / inverter to Y.  Y = EN & (PADP > PADN); no failsafe: with PADP = PADN
(shorted or open inputs) Y is not defined (the Verilog model gives x).  IBIAS: 100 uA sourced into the pin by
the bias cell (linkpad_lvds_bias).  Schematic of record: linkpad_lvds_rx.cdl.

Corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs; temperatures -40 / 27 / 125 C.  Supplies iovdd 3.3 V, vdd 1.2 V.
All figures on the Magic-extracted netlist (R and C; 8401 R, 1570 C) with the kit ESD diode model at the pads.
Link: ideal current-mode LVDS driver (+-3.5 mA, 100 ps edges) -> 2 pF board -> 1 nH bond wire ->
1 pF die pad -> 100 ohm across the die pads; Y loaded by 20 fF.

| figure | tt@-40 | tt | tt@125 | ss@-40 | ss | ss@125 | target |
|---|---|---|---|---|---|---|---|
| dcd_ps | - | 35.7 | - | - | 39.1 | - | <= 50 ps |
| hysteresis_mv | 0.038 | 0.054 | 0.072 | 0.014 | 0.022 | 0.036 | >= 1 mV |
| input_current_ua | 0 | 0 | 0.0007 | 0 | 0 | 0.0007 | <= 20 uA |
| offset_mv | 2.808 | 2.236 | 8.395 | 4.804 | 4.2 | 2.309 |  |
| power_core_1g_mw | - | 0.4411 | - | - | 0.4105 | - | <= 0.5 mW |
| power_io_1g_mw | - | 5.4403 | - | - | 5.0328 | - |  |
| prbs7_errors_1g5 | - | - | - | - | 0 | 0 | <= 0 errors |
| prbs7_errors_2g | - | 0 | - | - | - | - | <= 0 errors |
| prbs7_eye_ui_1g5 | - | - | - | - | 0.925 | 0.9 |  |
| prbs7_eye_ui_2g | - | 0.9 | - | - | - | - |  |
| sensitivity_mv | 2.827 | 2.281 | 8.449 | 4.811 | 4.211 | 2.327 | <= 50 mV |
| tpd_ps | - | 531.3 | - | - | 595.9 | - |  |

Thresholds are static: DC sweeps of VID (PADP = CM + VID/2, PADN = CM - VID/2) up and then
down, each point solved from the one before, at the common modes 0.05, 1.2 and 2.35 V; 0.5 mV
steps over +-60 mV find each trip, 2 uV steps across it place it (the midpoint of the step where
Y crosses vdd/2).  Sensitivity = the largest |trip| over the common modes: the least |VID| that
gives a defined Y at DC (it says nothing of speed: tpd_ps and the PRBS figures do).  Hysteresis =
trip_up - trip_dn, the smallest over the common modes; offset = the largest |(trip_up + trip_dn)/2|.
Repeatability +-0.01 mV: at tt a triangle of VID at 20 us and at 2 ms per ramp reads the same
trips within it (tests/test_lvds_rx.py); a fast ramp reads more, by its slope times the delay.
DCD = |tPHL - tPLH| with a 1 Gb/s 1010 pattern through the link;
power at 1 Gb/s over that pattern (core = vdd 1.2 V; io = iovdd 3.3 V including the 100 uA bias).

## Max PRBS-7 rate, eyes, and the cost of the rsil low-pass

| | tt | ss |
|---|---|---|
| max rate, zero errors (rsil 200 ohm), Gb/s | 3 | 3 |
| max rate, zero errors (rsil shorted), Gb/s | 3 | 3 |
| -3 dB at the preamp gates (rsil), GHz | 1.03 | 1.03 |
| ringing p-p at the preamp gates after an edge (rsil), mV | 0 | 0 |
| overshoot at the preamp gates (rsil), % | 0 | 0 |
| -3 dB at the preamp gates (shorted), GHz | 1.09 | 1.09 |
| ringing p-p at the preamp gates after an edge (shorted), mV | 0.2 | 0.2 |
| overshoot at the preamp gates (shorted), % | 0 | 0 |
| ringing p-p at the die pads, mV | 0 | 0 |

Ringing: in this link model (ideal current-mode driver, board and pad capacitance, 100 ohm
across the die pads) a driver edge arrives overdamped at the die pads (overshoot and ringing
read 0 above), so the rsil has no package ringing to remove here; what it costs is a delay of
the preamp-gate edge (about 40 ps at mid-swing, tt) and no zero-error rate on the 0.5 Gb/s grid.
Y width = the share of sampling offsets (1/40 UI steps) with zero errors; input = die pads.

| eye (PRBS-7) | rate Gb/s | input height mV | input width UI | Y width UI | errors |
|---|---|---|---|---|---|
| tt | 2 | 617 | 0.98 | 0.90 | 0 |
| ss | 1.5 | 662 | 0.99 | 0.93 | 0 |
| ss@125 | 1.5 | 661 | 0.99 | 0.90 | 0 |

Eye pictures: build/linkpad_lvds_rx/eye_in_*.svg, eye_out_*.svg (made by `python -m linkpad.sim.lvds_rx characterise`).

