# linkpad power-rail ESD clamps: pre-layout sizing and bench results

Pre-layout, ngspice 45, IHP SG13G2 kit models (PSP 103; no snapback/breakdown, so ampere-level rail
voltages are model figures only). Corners: **tt** = mos_tt + res_typ + cap_typ, **ss** = mos_ss +
res_wcs + cap_typ. All numbers below come from `run_results.py` (JSON in build/clamp_sim/res_*.json).

## Files
- `cells/<cell>/<cell>.cdl` (4 cells): hand CDL for the kit KLayout LVS (M lines, W = total width,
  NMOS bulk `sub!`, PMOS bulk = rail net; no tap devices). Generated from the size tables in
  `gen_cdl.py` (edit the table, run it; the CDL is the single source for simulation).
- `bench.py`: benches + `cdl_to_spice()` (M -> X...sg13_*  w/l lowercase, ng = ceil(W/10 um);
  C/R -> X cap_cmim / rppd; ptap1/ntap1 dropped). Works on any netlist with
  `.subckt <cell> <rail> <gnd>` (`--format spice` for extracted netlists, `--gate` path,
  `--vth-model/--vth-l` or `--vth`). `--kit iovdd|vdd` simulates the kit's sg13g2_IOPadIOVdd /
  sg13g2_IOPadVdd from a copy (in memory) of sg13g2_io.spi whose dantenna/dpantenna calls are
  replaced by plain junction diodes (area = l*w, darea/dparea is/n/cj0/m/vj/rs/bv).
  Example: `python3 cells/clamp_sim/bench.py cells/linkpad_clamp_cc_lv/linkpad_clamp_cc_lv.cdl --cell linkpad_clamp_cc_lv --domain lv`
- `sweep.py`: sizing sweeps (tt+ss, esd + 2 ns + 1 us ramps per point). `run_results.py`: the tables below.

## Bench definitions
- Threshold of the main clamp: constant current, Id = 100 nA * W/L at Vds = 0.1 V, Vbs = 0, 27 C,
  one 10 um finger of the clamp's model and L. lv L=0.13: 0.398 V tt / 0.456 V ss; hv L=0.45:
  0.618 / 0.688; hv L=0.6 (kit clamp): 0.632 / 0.686.
- ESD-like: rail driven through 50 ohm by a pulse 0 -> 3 V (lv) / **5 V (hv, our choice: the 3 V
  figure is the lv spec)**, 2 ns edges, 1 us flat top. On-time = from first rising crossing of Vth by
  the clamp gate to the first falling crossing. "Vrail max" = max rail voltage from pulse start to
  pulse end (1 us). Note: in this bench the clamped rail sits at ~0.6 V (lv), so when the clamp
  releases the rail jumps to the full source voltage; Vrail max is therefore the post-release value
  whenever the on-time is < 1 us.
- Current-forced: 1.33 A, 2 ns edges, 150 ns, into the rail from an ideal current source. Max rail
  voltage and the value at the end of the pulse.
- Power-on: ideal voltage source directly on the rail (no series R: a 0.1 ohm series R turned
  the solver's voltage tolerance into a fake uA current), PWL 0 -> 1.2 / 3.3 V in 2 ns, 100 ns, 1 us,
  simulated to ramp + 5 us. "Triggers" = clamp gate exceeds Vth. Return time = last time |I(rail)|
  exceeds 2 x the DC leakage, counted from the end of the ramp. ">5000" = not back by the end of
  the simulated window. Solver: gear, reltol 1e-4, abstol 1e-14, gmin 1e-15.
- Leakage: .op at 1.2 / 3.3 V, 27 C and 125 C.

## Important: which CDL was simulated
While this work ran, the layout flow committed its own `cells/linkpad_clamp_cc_lv/.cdl` and
`cells/linkpad_clamp_cc_hv/.cdl` (4 ports incl. pass-through iovdd/iovss, ptap1/ntap1 lines,
different detector sizes: cap 4x2.4, cascode 0.5/2, switch 1/0.13 or 1/0.45, pull-up 0.5/4,
main clamp 2040 / 1600 um). Those files were NOT touched. The tables below are for the sizes in
`gen_cdl.py` (CC/RC tables; `python3 gen_cdl.py` writes them to build/clamp_sim/gen_cdl/,
`--write-cells` only on the lead's decision). The rc CDLs in cells/ are still the gen_cdl ones.
The bench gives extra ports after <rail> <gnd> private floating nets, so it runs on the layout
CDLs as they are. Layout cc_lv CDL as committed (run at the end):
tt on-time 357 ns, 1.33 A Vmax 2.33 V, 2 ns power-on back after 239 ns, 1 us ramp gate 0.178 V, leak 136 nA;
ss on-time 590 ns, 2.05 V, 1468 ns, 0.205 V, 8.6 nA: **misses 620 ns at tt and ss**. My recommendation
for cc_lv is the sweep point below (cap 2.4x2.4, cascode 1/2, switch 3/0.13, pull-up 0.3/6).

## Chosen sizes (um)
| cell | detector | controller | main clamp |
|---|---|---|---|
| cc_lv | C0 cap_cmim 2.4x2.4 (~9 fF); MD1/MD2 lv nmos 1/2 each (diode, cascode); switch MS lv nmos 3/0.13; pull-up MPU lv pmos 0.3/6 (gate = vss) | 1 inverter: pmos 60/0.13, nmos 10/0.13 | lv nmos 2000/0.13 (200 x 10 um) |
| rc_lv | R0 rppd w=0.5 l=200 (~104 kohm); C0 cap_cmim 40x40 (~2.4 pF), RC ~0.25 us | 3 inverters: 2/1, 8/4, 60/10 (p/n), L 0.13 | lv nmos 2000/0.13 |
| cc_hv (NOT converged) | C0 2.4x2.4; MD1/MD2 hv nmos 2/2; MS hv nmos 1/0.45; MPU hv pmos 3/1 | pmos 100/0.4, nmos 10/0.45 | hv nmos 2000/0.45 |
| rc_hv | rppd 0.5x200; cap_cmim 40x40 | 3 inverters 2/1, 8/4, 100/10 (p/n), L 0.45 | hv nmos 2000/0.45 |

Detector area (cc_lv vs rc_lv): cc = MIM 5.8 um^2 + ~4 small MOS (~7 um^2 gate area, ~30 um^2
with diffusions) vs rc = MIM 1600 um^2 + rppd body 100 um^2 (more with heads/meander): the cc
detector is ~2 % of the RC detector (target <= 25 %). The 40x40 MIM does not fit a 20-40 um wide
cell as a square; the lead can reshape it (e.g. 30 x 53) or it has to shrink.

## Results (tt, ss)
| cell | corner | Vth V | ESD on-time ns | Vrail max V (1 us) | Vrail max 0.5-1 us V | 1.33 A Vmax / V@150ns | leak 27C | leak 125C |
|---|---|---|---|---|---|---|---|---|
| linkpad_clamp_cc_lv | tt | 0.398 | 643 | 3.00 | 3.00 | 1.64 / 1.64 | 1.28e-07 A | 6.77e-06 A |
| linkpad_clamp_cc_lv | ss | 0.456 | 917 | 2.50 | 2.50 | 1.64 / 1.64 | 8.16e-09 A | 9.46e-07 A |
| linkpad_clamp_rc_lv | tt | 0.398 | 1003 (off after pulse end) | 2.00 | 2.00 | 1.40 / 1.38 | 1.29e-07 A | 6.77e-06 A |
| linkpad_clamp_rc_lv | ss | 0.456 | 1002 (off after pulse end) | 2.09 | 2.09 | 1.56 / 1.54 | 8.18e-09 A | 9.47e-07 A |
| kit sg13g2_IOPadVdd | tt | 0.632 | 641 | 2.89 | 2.89 | 7.90 / 7.79 | 1.81e-11 A | 1.3e-08 A |
| kit sg13g2_IOPadVdd | ss | 0.686 | 656 | 2.91 | 2.91 | 8.25 / 8.12 | 5.25e-12 A | 5.49e-09 A |
| linkpad_clamp_cc_hv | tt | 0.618 | 0 (never on) | 5.00 | 5.00 | ngspice abort | 1.88e-10 A | 5.97e-08 A |
| linkpad_clamp_cc_hv | ss | 0.688 | 0 (never on) | 5.00 | 5.00 | ngspice abort | 2.83e-11 A | 1.55e-08 A |
| linkpad_clamp_rc_hv | tt | 0.618 | 581 | 4.49 | 4.49 | ngspice abort | 1.87e-10 A | 5.91e-08 A |
| linkpad_clamp_rc_hv | ss | 0.688 | 564 | 4.72 | 4.72 | ngspice abort | 2.81e-11 A | 1.54e-08 A |
| kit sg13g2_IOPadIOVdd | tt | 0.632 | 872 | 4.20 | 4.20 | 7.90 / 7.79 | 8.97e-11 A | 1.91e-08 A |
| kit sg13g2_IOPadIOVdd | ss | 0.686 | 893 | 4.24 | 4.24 | 8.25 / 8.12 | 1.13e-11 A | 8.16e-09 A |

| cell | corner | ramp | gate max V | triggers | peak I A | back to 2x leak after ramp end ns |
|---|---|---|---|---|---|---|
| linkpad_clamp_cc_lv | tt | 2 ns | 1.200 | yes | 0.958 | 354 |
| linkpad_clamp_cc_lv | tt | 100 ns | 1.200 | yes | 0.958 | 335 |
| linkpad_clamp_cc_lv | tt | 1 us | 0.197 | no | 1.71e-05 | 152 |
| linkpad_clamp_cc_lv | ss | 2 ns | 1.200 | yes | 0.765 | 1457 |
| linkpad_clamp_cc_lv | ss | 100 ns | 1.200 | yes | 0.765 | 1437 |
| linkpad_clamp_cc_lv | ss | 1 us | 0.228 | no | 5.88e-06 | 1260 |
| linkpad_clamp_rc_lv | tt | 2 ns | 1.200 | yes | 0.959 | 1111 |
| linkpad_clamp_rc_lv | tt | 100 ns | 1.200 | yes | 0.959 | 1054 |
| linkpad_clamp_rc_lv | tt | 1 us | 0.603 | yes | 0.0627 | 746 |
| linkpad_clamp_rc_lv | ss | 2 ns | 1.201 | yes | 0.765 | 1942 |
| linkpad_clamp_rc_lv | ss | 100 ns | 1.201 | yes | 0.765 | 1891 |
| linkpad_clamp_rc_lv | ss | 1 us | 0.349 | no | 0.000218 | 1566 |
| kit sg13g2_IOPadVdd | tt | 2 ns | 1.200 | yes | 0.0252 | >5000 (I=8.1e-09 A at end) |
| kit sg13g2_IOPadVdd | tt | 100 ns | 1.200 | yes | 0.0252 | >5000 (I=7.59e-09 A at end) |
| kit sg13g2_IOPadVdd | tt | 1 us | 0.245 | no | 5.24e-06 | >5000 (I=4.92e-09 A at end) |
| kit sg13g2_IOPadVdd | ss | 2 ns | 1.200 | yes | 0.0197 | >5000 (I=9.98e-09 A at end) |
| kit sg13g2_IOPadVdd | ss | 100 ns | 1.201 | yes | 0.0197 | >5000 (I=9.38e-09 A at end) |
| kit sg13g2_IOPadVdd | ss | 1 us | 0.277 | no | 4.74e-06 | >5000 (I=6.18e-09 A at end) |
| linkpad_clamp_cc_hv | tt | 2 ns | 0.466 | no | 0.0016 | >5000 (I=1.38e-05 A at end) |
| linkpad_clamp_cc_hv | tt | 100 ns | 0.223 | no | 0.000125 | >5000 (I=1.38e-05 A at end) |
| linkpad_clamp_cc_hv | tt | 1 us | 0.181 | no | 6.51e-05 | >5000 (I=1.37e-05 A at end) |
| linkpad_clamp_cc_hv | ss | 2 ns | 0.490 | no | 0.0015 | >5000 (I=1.58e-05 A at end) |
| linkpad_clamp_cc_hv | ss | 100 ns | 0.240 | no | 0.000119 | >5000 (I=1.58e-05 A at end) |
| linkpad_clamp_cc_hv | ss | 1 us | 0.197 | no | 6.59e-05 | >5000 (I=1.57e-05 A at end) |
| linkpad_clamp_rc_hv | tt | 2 ns | 3.303 | yes | 1.14 | 2969 |
| linkpad_clamp_rc_hv | tt | 100 ns | 3.303 | yes | 1.13 | 2913 |
| linkpad_clamp_rc_hv | tt | 1 us | 1.358 | yes | 0.154 | 2603 |
| linkpad_clamp_rc_hv | ss | 2 ns | 3.303 | yes | 1.01 | 3753 |
| linkpad_clamp_rc_hv | ss | 100 ns | 3.303 | yes | 0.994 | 3695 |
| linkpad_clamp_rc_hv | ss | 1 us | 1.499 | yes | 0.171 | 3379 |
| kit sg13g2_IOPadIOVdd | tt | 2 ns | 3.292 | yes | 0.342 | >5000 (I=4.25e-08 A at end) |
| kit sg13g2_IOPadIOVdd | tt | 100 ns | 3.269 | yes | 0.339 | >5000 (I=4.01e-08 A at end) |
| kit sg13g2_IOPadIOVdd | tt | 1 us | 1.820 | yes | 0.104 | >5000 (I=2.53e-08 A at end) |
| kit sg13g2_IOPadIOVdd | ss | 2 ns | 3.295 | yes | 0.302 | >5000 (I=5.38e-08 A at end) |
| kit sg13g2_IOPadIOVdd | ss | 100 ns | 3.275 | yes | 0.3 | >5000 (I=5.09e-08 A at end) |
| kit sg13g2_IOPadIOVdd | ss | 1 us | 1.946 | yes | 0.107 | >5000 (I=3.29e-08 A at end) |

## Verdict against the targets
- cc_lv (gen_cdl sizes): on-time 643 tt / 917 ss (>= 620: pass); no trigger on the 1 us ramp
  (0.197 / 0.228 V vs Vth 0.398 / 0.456: pass); back to 2x leakage after a 2 ns power-on:
  354 ns tt (pass) but **1457 ns ss (fail)**. No point of the sweep meets all three at ss
  (table below): the ss 2 ns return time and the on-time move together (both set by how long
  node a holds the switch against the pull-up); the slow-ramp margin is large for most points.
- rc_lv (R 104 k x C 2.4 pF): gate held for the whole 1 us pulse (rail regulates at ~2 V, the RC
  detector and the 50 ohm source form a regulating loop); **triggers on the 1 us ramp at tt**
  (0.60 V) and needs 1.1 / 1.9 us to return after a 2 ns power-on. Not tuned further (no time).
- cc_hv: **NOT converged.** With two hv diode-connected NMOS the cascode stops discharging node a
  at about two hv thresholds, which keeps the hv switch (Vth ~0.62 V) on: most points latch the clamp on
  (gate = 3.3 V for the whole 5 us after any ramp). Points that do not latch have almost no on-time.
  The point in the CDL table (strong pull-up 3/1) never turns on (on-time 0) and leaves a
  ~14 uA static current through switch + pull-up after power-on (a stays near the switch Vth).
  Ideas not tried: a higher-Vth or stacked switch, a single longer diode, a resistor bleed on a.
- rc_hv: on-time 581 tt / 564 ss (< 620: fail), triggers on the 1 us ramp, 2.6-3.8 us return.
- **1.33 A forced-current bench aborts in ngspice 45 for both hv cells** ("timestep too small" on
  vsub#branch at the pulse edge). It runs if every MOS has ng=1 (`--finger-w 1`): rc_hv then gives
  7.44 V peak / 4.36 V at 150 ns (tt), 7.59 / 4.37 (ss); cc_hv still aborts. Not resolved.
- Kit rows: both kit pads keep the clamp gate up for 640-890 ns but also trigger on the 2 ns and
  100 ns power-on (IOPadIOVdd on the 1 us ramp too) and are not back to 2x their ~10-90 pA leakage
  5 us later (still 8-50 nA): the 2x-leakage criterion is very strict for pA-leakage hv clamps.
  The kit's 1.33 A figure (7.9 V) is for 757 um of hv nmos L=0.6.
- Leakage is dominated by the main clamp (lv 2000/0.13: 128 nA tt, 6.8 uA at 125 C).

## Sweep tables (tt + ss; ESD 3 V / 5 V, 2 ns and 1 us power-on)
cc_lv, dl=2, sl=0.13, puw=0.3 (cw = cap side, dw = cascode W, pul = pull-up L, sw = switch W):
| cw | dw | pul | sw | on tt ns | on ss ns | Vg 1us-ramp tt/ss (Vth 0.40/0.46) | ret 2ns tt/ss ns | leak tt nA |
|---|---|---|---|---|---|---|---|---|
| 2.4 | 0.5 | 3 | 0.5 | 167 | 254 | 0.181 / 0.215 | 110 / 600 | 128.2 |
| 2.4 | 0.5 | 3 | 2 | 613 | 1001 | 0.194 / 0.887 | 342 / 1951 | 128.3 |
| 2.4 | 0.5 | 5 | 0.5 | 263 | 405 | 0.186 / 0.221 | 135 / 612 | 128.3 |
| 2.4 | 0.5 | 5 | 2 | 880 | 1002 | 0.257 / 1.194 | 372 / 2001 | 128.3 |
| 2.4 | 1 | 3 | 0.5 | 60 | 75 | 0.179 / 0.214 | 73 / 326 | 128.2 |
| 2.4 | 1 | 3 | 2 | 299 | 431 | 0.184 / 0.217 | 212 / 990 | 128.3 |
| 2.4 | 1 | 5 | 0.5 | 103 | 129 | 0.184 / 0.220 | 100 / 335 | 128.3 |
| 2.4 | 1 | 5 | 2 | 438 | 630 | 0.190 / 0.223 | 235 / 1020 | 128.3 |
| 3.2 | 0.5 | 3 | 0.5 | 229 | 351 | 0.183 / 0.217 | 132 / 749 | 128.2 |
| 3.2 | 0.5 | 3 | 2 | 819 | 1002 | 0.340 / 1.189 | 401 / 2354 | 128.3 |
| 3.2 | 0.5 | 5 | 0.5 | 357 | 554 | 0.190 / 0.225 | 150 / 760 | 128.3 |
| 3.2 | 0.5 | 5 | 2 | 1002 | 1003 | 0.837 / 1.200 | 429 / 2403 | 128.3 |
| 3.2 | 1 | 3 | 0.5 | 103 | 130 | 0.179 / 0.214 | 86 / 401 | 128.2 |
| 3.2 | 1 | 3 | 2 | 418 | 613 | 0.187 / 0.219 | 243 / 1173 | 128.3 |
| 3.2 | 1 | 5 | 0.5 | 170 | 224 | 0.184 / 0.220 | 115 / 410 | 128.3 |
| 3.2 | 1 | 5 | 2 | 608 | 886 | 0.197 / 0.227 | 265 / 1202 | 128.3 |

| cw | dw | pul | sw | on tt ns | on ss ns | Vg 1us-ramp tt/ss (Vth 0.40/0.46) | ret 2ns tt/ss ns | leak tt nA |
|---|---|---|---|---|---|---|---|---|
| 2.4 | 0.7 | 4 | 2 | 553 | 875 | 0.192 / 0.223 | 288 / 1420 | 128.3 |
| 2.4 | 0.7 | 4 | 3 | 789 | 1002 | 0.201 / 1.010 | 437 / 2104 | 128.3 |
| 2.4 | 0.7 | 6 | 2 | 738 | 1002 | 0.202 / 0.509 | 314 / 1455 | 128.3 |
| 2.4 | 0.7 | 6 | 3 | 1001 | 1002 | 0.327 / 1.196 | 473 / 2163 | 128.4 |
| 2.4 | 1 | 4 | 2 | 372 | 536 | 0.187 / 0.220 | 224 / 1005 | 128.3 |
| 2.4 | 1 | 4 | 3 | 532 | 772 | 0.191 / 0.222 | 333 / 1470 | 128.3 |
| 2.4 | 1 | 6 | 2 | 500 | 716 | 0.193 / 0.226 | 247 / 1034 | 128.3 |
| 2.4 | 1 | 6 | 3 | 707 | 1001 | 0.199 / 0.229 | 364 / 1514 | 128.4 |


cc_hv, cw 2.4, sw 1 (sl = switch L, puw/pul pull-up, dw cascode W, dl 2) ('ret 5000' = not back within 5 us):
| sl | puw | pul | dw | on tt ns | on ss ns | Vg 1us-ramp tt/ss (Vth 0.62/0.69) | ret 2ns tt/ss ns | leak tt nA |
|---|---|---|---|---|---|---|---|---|
| 0.45 | 0.3 | 1 | 0.5 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 0.45 | 0.3 | 1 | 2 | 1002 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 0.45 | 1 | 1 | 0.5 | 1003 | 1003 | 3.019 / 3.214 | 5000 / 5000 | 0.2 |
| 0.45 | 1 | 1 | 2 | 75 | 86 | 2.655 / 2.838 | 5000 / 5000 | 0.2 |
| 0.45 | 3 | 1 | 0.5 | 5 | 4 | 1.851 / 1.918 | 5000 / 5000 | 0.2 |
| 0.45 | 3 | 1 | 2 | 0 | 0 | 0.181 / 0.197 | 5000 / 5000 | 0.2 |
| 2 | 0.3 | 1 | 0.5 | 8 | 13 | 0.191 / 0.216 | 5000 / 5000 | 0.2 |
| 2 | 0.3 | 1 | 2 | 0 | 0 | 0.191 / 0.210 | 5000 / 5000 | 0.2 |

cc_hv first sweep (sl 0.45, puw 0.3, dw 0.5): all latch
| cw | pul | dl | on tt ns | on ss ns | Vg 1us-ramp tt/ss (Vth 0.62/0.69) | ret 2ns tt/ss ns | leak tt nA |
|---|---|---|---|---|---|---|---|
| 2.4 | 4 | 2 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 2.4 | 4 | 4 | 1003 | 1002 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 2.4 | 10 | 2 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 2.4 | 10 | 4 | 1003 | 1002 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 3.2 | 4 | 2 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 3.2 | 4 | 4 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 3.2 | 10 | 2 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |
| 3.2 | 10 | 4 | 1003 | 1003 | 3.300 / 3.300 | 5000 / 5000 | 0.2 |

rc_lv (rw 0.5; rl = rppd length, cw = MIM side):
| rl | cw | on tt ns | on ss ns | Vg 1us-ramp tt/ss (Vth 0.40/0.46) | ret 2ns tt/ss ns | leak tt nA |
|---|---|---|---|---|---|---|
| 200 | 40 | 1003 | 1002 | 0.603 / 0.349 | 1111 / 1942 | 128.5 |
| 200 | 60 | 1002 | 1003 | 0.779 / 0.856 | 1663 / 2907 | 128.5 |
| 400 | 40 | 1003 | 1003 | 1.003 / 1.078 | 1889 / 3522 | 128.5 |
| 400 | 60 | 1003 | 1003 | 1.200 / 1.200 | 2824 / 5000 | 128.5 |

## cc_hv: converged with two added devices (helper session 2, pre-layout, bench.py)

**Bench fix first.** `cdl_to_spice()` used to drop ptap1/ntap1 lines. In the layout CDLs every
PMOS has its own well net (`nw_pu`, `nw_ip`, ...) that is joined to the rail only by its ntap1.
Dropping the tap left those wells floating. For cc_hv this gave 3.5 nA DC "leakage" instead of
0.16 nA and changed the transients. Taps now become 1 ohm resistors. **Rerun every earlier figure
that came from a layout CDL with per-PMOS well nets (cc_lv included).** The gen_cdl tables are
not affected because their PMOS bulks are the rail.

Why the plain detector fails in hv: hv NMOS Vth hardly depends on L (0.62 V at L=0.45, 0.55 V at
L=10, tt). So the two-diode cascode stops pulling node a down at about 1.0 V, which is above the
switch's 0.62 V. After a 2 ns power-on, a sits at 1.06 V at 1 us and 0.94 V at 5 us. A plain
switch stays on, so the clamp latches. A weaker switch releases, but then tens of nA of rail
current remain for microseconds (13-34 nA at 5 us against 0.16 nA of leakage). A resistor bleed
is not possible here: about 10 Mohm is needed, and rhigh gives only about 1.2 Mohm at n=40,
l<=15.

Fix (`sweep_cchv.py`):
- MSD: a diode-connected NMOS in the switch's source. It raises the switch's trip level above
  the cascode's floor.
- MB: a weak NMOS (0.47/10) from a to ground, gated by b. It conducts only after the switch has
  released (b high) and then takes a to 0, so the rail current returns to leakage.

This is positive feedback towards OFF only. While the clamp is on, b is low and MB is off. It is
"an added element", not the plain detector. Soft-supply check (3.3 V through 50 ohm, 2 ns,
held): the clamp releases at about 2.0 us (tt) / 1.7 us (ss), so it does not latch.

Final sizes (um): C0 cap_cmim 14 x 2.4 (~50 fF); MD1/MD2 0.5/2; MS 4/0.45 (2 fingers);
MSD 2/0.45; MB 0.47/10; MPU pmos 0.47/10; MIP pmos 97.5/0.4 (13 x 7.5); MIN 10/0.45 (2 x 5);
MCL 1600/0.45 unchanged.

Results for the layout CDL (`bench.py --tests leak,esd,ramp`; ESD pulse 5 V / 50 ohm):
| corner | on-time ns | 2 ns power-on: back to 2x leak | 100 ns | 1 us ramp gate max (Vth) | leak 27 C / 125 C |
|---|---|---|---|---|---|
| tt | 1003 (held for the whole pulse; rail regulated at 1.2-1.5 V) | 531 ns | 501 ns | 0.208 V (0.618): no trigger | 0.155 nA / 48.7 nA |
| ss | 1003 (same) | 586 ns | 549 ns | 0.232 V (0.688): no trigger | 0.023 nA / 12.8 nA |

Trade-off (sweep, cw=14, MB 0.47/20): pul 10/12/14 gives on-time ss 717/723/737 ns against a
2 ns return (ss) of 683/806/930 ns. The pull-up L sets both. MB L=20 -> 10 gives on-time
856 -> 1003 (tt) and return 618 -> 536 ns. cap.w 4 -> 14 gives on-time 346 -> 856 (tt) at almost
the same return.

## rc_lv / rc_hv (not finished)
`sweep_rc.py` (rppd serpentine + NMOS gate capacitor MC) was started. With the 50 ohm ESD
source, each rc_lv ESD transient takes ~10 min in ngspice 45 because the clamp and source form
a regulating loop. The sweep was stopped at the time box. Every finished tt point
(rn 19/29 x 0.5/10.5 rppd, MC 10 x 5..10 x 2..4 fingers) kept the gate above Vth for the whole
1 us pulse, with the rail at 1.5-2.1 V. The toml and CDL of the rc cells are unchanged (they
still carry the old cap_cmim line).
