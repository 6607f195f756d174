# Clamp sizing studies (exploration; never run by the product)

The benches are library code, `linkpad/sim/clamp.py`, on the one ngspice runner and corner table
(`linkpad/sim/ngspice.py`).  These scripts only drive them:

- `try_cdl.py <cell> <corners> <benches> [edits.cdl]`: pre-layout trial of a CDL variant (lines
  of the edits file replace the same device names of the cell's hand CDL or are added).
- `try_layout.py <cell> <corners> <benches> [section.key=value ...]`: draws a parameter variant,
  extracts it with Magic and runs the benches on the extraction.
- `leak_vs_l.py`: lv NMOS off-leakage and on-current versus L and for a two-high stack.

The earlier sizing sweeps (cells/clamp_sim/sweep*.py, bench.py, gen_cdl.py) are gone: the hand
CDLs in cells/<cell>/ are the schematics of record.

## Findings (issue 9), measured with these scripts

- hv 1.33 A rail: the release-1 figure (8.4 V) was the cc_hv detector letting go inside the
  150 ns pulse; with the gate held, 1600 um gave 5.07 V settled / 5.5 V peak (tt).  The main
  clamp is now 3200 um (8 rows x 40 fingers x 10 um, L 0.45, ties on both sides of each row
  for LU.b), 44 sites wide for cc_hv and rc_hv alike.
- cc_hv on-time (pre-layout ~1000 ns, extracted 168-220 ns): not node a's capacitance (21 fF
  of extracted a-to-ground added to the CDL still gives 831 ns pre-layout).  The extraction
  shows the switch's source node s (the degeneration diode MSD) sitting at 0.45-0.5 V for
  hundreds of ns after the edge, so MS barely conducts, b floats up to 0.55-0.7 V and the
  weak bleed MB (gate b) drains a: the loop releases at ~200 ns.  A stronger MSD (nf 6) and a
  weaker MB/MPU restore the on-time (MSD nf 6 + MB L 20 + MPU L 20: 832 / 808 ns tt / ss) but
  then the 1 us ramp triggers and the 2 ns power-on does not return within 1 us (see
  figures in the lead report).
- lv leakage: in the kit's PSP models the off-current of sg13_lv_nmos RISES with L
  (10 um, tt 27 C: 0.63 nA at L 0.13, 1.12 nA at 0.16, 4.3 nA at 0.30; ff 125 C 126 nA ->
  660 nA), so a longer L cannot cut it.  A two-high stack cuts it 4.7x per width (tt) but
  gives 60 % of the on-current; at equal width (2 x 2040 um in series, i.e. stacked-gate
  fingers) it would give ~27 nA tt / 5.9 uA ff 125 C (4.8x / 4.4x) with the 1.33 A rail at
  ~1.75 V tt / ~1.9 V ss pre-layout: short of 5x and close to the 2.0 V limit; it also needs
  stacked-gate fingers draw/mos.py does not draw yet.
- rc_lv detector oscillation while clamping (issue 9; 2026-12-16 clamp branch).  In the ESD-like
  pulse (3 V through 50 ohm) the main clamp holds the rail at ~0.58 V tt / 0.63 V ss, so the
  detector runs from that rail: x charges to it, inverter 1 trips in weak inversion, the gate sags,
  the rail jumps and re-triggers the chain (y1/y2 swing rail to rail every few tens of ns while the
  gate stays near the rail).  The gate therefore holds for the whole 1 us pulse (on-time ~1003 ns,
  the pulse end) with spikes below the clamp threshold now and then.  Those spikes make `dips`
  and `pulse_rail_v` at tt depend on Magic's sub-node numbering: two extractions of the same GDS
  (58 R / 160 C each, differing only in rppd terminal suffixes) gave dips tt 1 / 0 and
  pulse_rail_v tt 2.02 / 2.10 V.  Trials (try_cdl.py / try_layout.py, pulse at tt / ss):
  pre-layout dips, MCM (total W/L) as drawn 20u/2u: 1 / 0, none: 1 / 0, 20u/4u: 1 / 0,
  40u/4u: 0 / 0; extracted 40u/4u drawn as 2 x 20u fingers (4 x 10u does not fit row 2: 26.44 >
  26.40 um): 0 / 3.  A latch (NMOS x->vss gated by the clamp gate, 0.5u/4u) gives 0 dips and a 1.32 V HBM
  rail but latches at DC (0.2 A leakage): refused.  Not fixed: a release that never re-triggers
  under a sustained drive needs a different detector, not a bigger Miller cap.
  A static trigger does stop it (pre-layout, try_cdl.py): 4 diode-connected lv NMOS from the
  rail to s (0.5u/4u each), pull-down MR s->vss (gate rail, 0.47u/20u), MX x->vss (gate s,
  2u/0.13u): dips 0 / 0 (tt / ss), pulse rail 1.11 / 1.23 V, 1.33 A 1.45 / 1.59 V, HBM 3.83 /
  4.27 V (was 5.46 / 5.72 pre-layout), power-on return 949 / 1437 ns (was 962 / 1545 without
  MCM), leakage tt 297 nA (was 208: +43 %), ff@125 27.3 uA (+1.5 %); with 1u/1u diodes HBM
  2.42 / 2.76 V and return 839 / 1278 ns but leakage tt 420 nA.  Not drawn: with its four new
  nets (a channel spine each, draw/block.py) the rows have 24.0 um, and the six devices added to
  any existing row need 61-71 um (MR at L 20 alone ~22 um); every row index the schema allows
  (0-3) is taken.  It needs a fifth detector row or a wider cell (more sites, a new LEF
  footprint): a decision for the lead.
- lv hold path (issue 9, 2026-12-17, clamp-lv branch; try_cdl.py-style trials, then extracted).
  The 2 kV HBM miss of both lv clamps is the detector letting go while the HBM capacitor still
  holds charge (at the release V_hbm ~ 3.5 V cc / 5.4 V rc, so the rail rises to it); a timer
  long enough (~1.1 us) would break the 1 us power-on return.  What tells the HBM tail from
  normal operation is only the rail level, so the fix is a level-held regulator: the clamp is
  kept on while the rail stays above a hold level.  The window: held <= ~1.95 V at ss 27 C
  (HBM limit 2.0 V) yet released above 1.2 V at ff 125 C.  A stack of diode-connected lv NMOS
  in weak inversion spreads ~1.1 V over those corners (4 Vth's: ss 27 C 2.27 V, ff 125 C
  1.08 V) and does not fit; one diode-connected NMOS in strong inversion (1u/2.5u) over an
  rppd load (~50-80 uA at the trip) has a small temperature coefficient (tt 1.76 V at 27 C,
  1.73 V at 125 C) and leaves ~0.6-0.7 V of spread, mostly process.  The stack carries tens
  of uA at 1.2 V, so it is switched: an enable latch (eb) opens MGP while the clamp gate is
  on (MSE) or s is high (MX2) and a weak pull-up (MPE) releases it.  Gating MGP from b or
  from the clamp gate itself fails (both sit near "off" while the clamp regulates at mA).
  The eb hold ratio (MX2 / MPE vs MX / MPU) sets the hysteresis: 4x released eb during the
  regulation (HBM 2.0 V tt), 8x holds it; more lowers the release level at ff 125 C.
  Extracted cc_lv: held 1.96 V ss / 1.78 V tt at ~19 mA, enable released at 1.215 V at
  ff 125 C (only 15 mV above nominal; the clamp gate itself is off below 1.55 V there, so a
  held enable alone would cost the stack's current, not a clamp short).  With the hold
  covering the HBM tail the cc timer can be shorter (MD1/MD2 6u/4u, MS 1.5u, C0 12 um):
  no ramp trigger at any corner, power-on return met but at -40 C (the diode bleed of node
  a is too slow cold: a tail of MS subthreshold current, nA, against a 0.6 nA leakage).
  Arming the enable from the clamp gate made the coupling cap redundant: with C0 deleted the
  inverter's own lag (b behind the rail on the 2 ns edge) lifted the gate, eb lagged too, and
  the hold kept the clamp on for the whole 3 V pulse (on-time 1001 ns extracted, so the
  damaged-twin test could not see the missing cap).  Now MSE is gated by a and a PMOS gate
  capacitor MCE (vdd to eb, 4u/4u) makes eb follow fast edges: without C0 the on-time is
  4 ns (pre-layout), with it HBM 1.78/1.96 V extracted; the cost is a longer enable at cold
  (a decays slowly): tt@-40 return > window (was 1636 ns), ss 966 ns (was 594).
  rc_lv: the same hold on x (MX pulls x low); the RC shortened to 9 rppd bodies returns in
  time at every corner, but the known RC-loop oscillation while the rail is clamped at
  ~0.58 V (pulse bench) now recurs more often (dips tt 100 / ss 131 extracted).

## cc_hv on-time and ramp, rc_hv trials (issue 9, clamp-hv branch, 2026-12-17)

Trials as edits of the Magic extraction of the previous cc_hv GDS (a device line changed or
added in the extracted netlist, then linkpad.sim.clamp's benches; not drawn), tt/ss unless named:

- What sets the cc_hv on-time: in the 5 V / 50 ohm pulse the clamp pulls the rail down to
  ~1.08 V and the detector runs from that rail; a sits at ~0.61 V (MS nearly off), and the clamp
  stays on until MPU (at |Vgs| ~1.08 V) has charged b (~200 fF, mostly MIP's gate) past the
  inverter's trip.  The 1 us ramp triggers at hot/ff because b lags the rail at rail ~1.0-1.3 V
  (gate max 0.88 V at tt@125, 1.06 V at ff@125).  Both are MPU against b's capacitance.
- base re-run: on-time 506/494 ns; ramp gate tt@125 0.879 V, ff 0.548 V, ff@125 1.06 V.
- MB source on s instead of iovss: on-time 1002 ns (whole pulse) but it latches at 3.3 V
  (ramp: gate 3.28 V at tt, s feeds a through MB): refused.
- MD1/MD2 2u/1u (stronger cascode): on-time 414/404 ns, ramp gate tt@125 0.855, ff 0.540.
  With MPU L 20 as well: on-time 799/776 ns but the ramp triggers at all six points tried.
- MOS capacitor b -> iovdd (sg13_hv_pmos, G = b, D/S/B = iovdd): the rail's fall when the clamp
  turns on couples b down, and on a slow ramp b follows the rail.
  10u/5u: whole-pulse on-time, ramp gate <= 0.30 V, but 1.33 A 5.36/5.59 V (over 5.3) and
  power-on return 1000-1200 ns at 27 and 125 C.  10u/2u: on-time 965/924 ns, 1.33 A 4.80/4.97 V,
  power-on tt/ss/ff 1023/1057/1007 ns.  10u/2u + MPU L 5: on-time 528/510 ns, power-on tt 553 ns.
  10u/2u + MPU L 8: on-time 797/766 ns, no ramp trigger at any of the 9 points, 1.33 A
  4.81/4.97 V, HBM 4.20/4.39 V, power-on <= 862 ns except tt@-40 and ss@-40 (drawn: see below).
  10u/2u + MPU L 8 + MD1/MD2 2u/1u: on-time 643/611 ns and the HBM rail 19 V (the clamp lets go
  during the discharge): refused.
- Drawn (MCB 2 x 5u/2u in row 2 beside MIP, MPU L 8, MIN as 4 x 2.5u so row 3 is lower and the
  detector still clears the cap's ring gap): DATASHEET.md figures.
- Power-on return at -40 C: after the event the rail current settles at +20..+37 pA INTO the
  source for the whole window (tt@-40, ss@-40) while the DC leakage is 9-54 pA drawn.  The
  detector's s and d1 nodes keep 0.39/0.50 V for microseconds (their diodes are deep in weak
  inversion), but a DC point with s and d1 forced to those values draws +27.5 pA, so they do not
  explain the sign; not found.  Separately, the power-on transient's last time point (2.002 us)
  sometimes carries a step (ss 27 C: -1.3e-10 A after -9e-12 A at the point before), which turns
  a return of ~870 ns into "> window"; two datasheet runs gave 910 and 877 ns there.
- rc_hv: MOS capacitor y1 -> iovdd (10u/2u): dips 0/0 but on-time 503/528 ns and HBM 11.4 V:
  refused.
- rc_hv: MOS capacitor y2 -> iovdd (10u/2u): on-time 1003/1003 ns, dips 0/9, HBM 5.38/5.65 V:
  no gain.  MC L 3 um (was 10; RC about a third, for the power-on return, which the RC's own
  charging current sets: ~11 time constants to reach 2x the leakage): tt HBM 14.1 V (the clamp
  lets go early in the discharge), ss dips 55: refused (run stopped there).  The rc_hv misses
  (ss dips, HBM 5.3-5.7 V in the tail where the detector re-triggers on dV/dt, power-on return)
  pull tau in opposite directions; left as they were.
- rc_hv: MOS capacitor x -> iovdd (10u/10u, about a quarter of MC), meant to couple x down when
  the rail falls: on-time 892/661 ns, dips 45/29, HBM 11.0/11.1 V: refused.
