# linkpad_lvds_tx

LVDS driver pad pair: two pads (PADP, PADN) on 160 x 180 um (two 80 um pad pitches of the
sg13g2_io ring), 3.3 V current-steering H-bridge (sg13_hv), fixed 3.5 mA top tail, CMFB-steered
bottom tail (VOS 1.25 V), resistively loaded 1.2 -> 3.3 V level shifter with a realignment latch,
predriver, kit 2 kV ESD diodes (diodevdd_2kv / diodevss_2kv) on each pad.  EN low: high-Z.
Bias: IBIAS, 100 uA into the pin (an ideal source here until linkpad_lvds_bias drives it).

All figures: Magic-extracted netlist (R and C) plus the kit ESD diode models, ngspice,
1 nH bond wire + 2 pF per pad, 100 ohm differential termination (linkpad/sim/lvds.py).
Corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs.  'tt@-40' = tt at -40 C; bare corner = 27 C.

| figure | corner | measured | target | met |
|---|---|---|---|---|
| vod | tt@-40 | 336 mV | >= 250 mV <= 450 mV | yes |
| vod | tt | 336 mV | >= 250 mV <= 450 mV | yes |
| vod | tt@125 | 333 mV | >= 250 mV <= 450 mV | yes |
| vod | ss@-40 | 334 mV | >= 250 mV <= 450 mV | yes |
| vod | ss | 333 mV | >= 250 mV <= 450 mV | yes |
| vod | ss@125 | 328 mV | >= 250 mV <= 450 mV | yes |
| vod | ff@-40 | 339 mV | >= 250 mV <= 450 mV | yes |
| vod | ff | 339 mV | >= 250 mV <= 450 mV | yes |
| vod | ff@125 | 337 mV | >= 250 mV <= 450 mV | yes |
| vod_max | tt@-40 | 337 mV | >= 250 mV <= 450 mV | yes |
| vod_max | tt | 336 mV | >= 250 mV <= 450 mV | yes |
| vod_max | tt@125 | 334 mV | >= 250 mV <= 450 mV | yes |
| vod_max | ss@-40 | 334 mV | >= 250 mV <= 450 mV | yes |
| vod_max | ss | 333 mV | >= 250 mV <= 450 mV | yes |
| vod_max | ss@125 | 329 mV | >= 250 mV <= 450 mV | yes |
| vod_max | ff@-40 | 339 mV | >= 250 mV <= 450 mV | yes |
| vod_max | ff | 339 mV | >= 250 mV <= 450 mV | yes |
| vod_max | ff@125 | 338 mV | >= 250 mV <= 450 mV | yes |
| vos_lo | tt@-40 | 1.24e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | tt | 1.26e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | tt@125 | 1.32e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | ss@-40 | 1.26e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | ss | 1.29e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | ss@125 | 1.34e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | ff@-40 | 1.22e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | ff | 1.24e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_lo | ff@125 | 1.29e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | tt@-40 | 1.26e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | tt | 1.28e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | tt@125 | 1.34e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | ss@-40 | 1.28e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | ss | 1.3e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | ss@125 | 1.36e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | ff@-40 | 1.24e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | ff | 1.26e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| vos_hi | ff@125 | 1.31e+03 mV | >= 1.12e+03 mV <= 1.38e+03 mV | yes |
| dvod | tt@-40 | 0.251 mV | <= 50 mV | yes |
| dvod | tt | 0.375 mV | <= 50 mV | yes |
| dvod | tt@125 | 0.798 mV | <= 50 mV | yes |
| dvod | ss@-40 | 0.315 mV | <= 50 mV | yes |
| dvod | ss | 0.522 mV | <= 50 mV | yes |
| dvod | ss@125 | 1.16 mV | <= 50 mV | yes |
| dvod | ff@-40 | 0.221 mV | <= 50 mV | yes |
| dvod | ff | 0.303 mV | <= 50 mV | yes |
| dvod | ff@125 | 0.583 mV | <= 50 mV | yes |
| dvos | tt@-40 | 18 mV | <= 50 mV | yes |
| dvos | tt | 18.1 mV | <= 50 mV | yes |
| dvos | tt@125 | 18.9 mV | <= 50 mV | yes |
| dvos | ss@-40 | 18 mV | <= 50 mV | yes |
| dvos | ss | 18.3 mV | <= 50 mV | yes |
| dvos | ss@125 | 19.8 mV | <= 50 mV | yes |
| dvos | ff@-40 | 17.9 mV | <= 50 mV | yes |
| dvos | ff | 18 mV | <= 50 mV | yes |
| dvos | ff@125 | 18.4 mV | <= 50 mV | yes |
| vos_pp | tt | 110 mV | <= 150 mV | yes |
| vos_pp | ss | 105 mV | <= 150 mV | yes |
| eye_h | tt | 631 mV | >= 100 mV | yes |
| eye_h | ss | 656 mV | >= 100 mV | yes |
| eye_w | tt | 0.88 UI | >= 0.5 UI | yes |
| eye_w | ss | 0.93 UI | >= 0.5 UI | yes |
| isc | tt | 3.35 mA | <= 24 mA | yes |
| isc | ss | 3.32 mA | <= 24 mA | yes |
| i_off | tt | 1.57e-06 mA | <= 0.001 mA | yes |
| i_off | ss | 2.97e-07 mA | <= 0.001 mA | yes |
| power_1g | tt | 24.1 mW | <= 30 mW | yes |
| power_1g | ss | 23.2 mW | <= 30 mW | yes |
| logic_mismatches | tt | 0 samples | <= 0 samples | yes |
| logic_mismatches | ss | 0 samples | <= 0 samples | yes |

| other | tt | ss |
|---|---|---|
| highest PRBS-7 rate of the scan with an open eye (>= 100 mV, >= 0.5 UI) | 2 Gb/s | 1.5 Gb/s |
| PRBS-7 1 Gb/s, tt: eye height / width / VOS p-p / power | 667 mV / 1.00 UI / 107 mV / 24.1 mW | |
| PRBS-7 1.5 Gb/s, tt: eye height / width / VOS p-p / power | 667 mV / 0.97 UI / 126 mV / 27.0 mW | |
| PRBS-7 2 Gb/s, tt: eye height / width / VOS p-p / power | 631 mV / 0.88 UI / 110 mV / 29.8 mW | |
| PRBS-7 2.5 Gb/s, tt: eye height / width / VOS p-p / power | -686 mV / 0.00 UI / 207 mV / 27.7 mW | |
| PRBS-7 1 Gb/s, ss: eye height / width / VOS p-p / power | 662 mV / 0.98 UI / 70 mV / 23.2 mW | |
| PRBS-7 1.5 Gb/s, ss: eye height / width / VOS p-p / power | 656 mV / 0.93 UI / 105 mV / 25.8 mW | |
| PRBS-7 2 Gb/s, ss: eye height / width / VOS p-p / power | -385 mV / 0.00 UI / 993 mV / 25.2 mW | |
| supply power at rate_tt / rate_ss | 29.8 mW | 25.8 mW |
| supply current, static (iovdd + vdd) | 5.52 mA | 5.35 mA |
| PADP shorted to PADN | 3.38 mA | 3.35 mA |
| PADP capacitance, EN low | 0.413 pF | 0.412 pF |

Area 28800 um^2 (160 x 180 um).  Tail currents: 3.5 mA top (MBP mirrors 4 x IBIAS into the diode MPB, MTPA/B 8.75 x that),
bottom steered by the CMFB (0 .. 7 mA).  Liberty (tt, ss): cells/linkpad_lvds_tx/*.lib; the A -> PAD
delays there are the latency (level shifter, latch, predriver).
n/a: not measured in the run that wrote this sheet.
