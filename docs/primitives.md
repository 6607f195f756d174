# Primitives: parameter sets proven

Each row is one test structure of tests/cases/primitives.toml run by `make test`: kit DRC (`run_drc.py --no_density`, recommended rules on), kit KLayout LVS against the hand CDL in the case, Magic extraction (R and C) and an ngspice figure at tt and ss on the extracted netlist next to the same figure on the CDL.

| case | DRC markers | LVS | figure tt: extracted / schematic | ss | DRC s | LVS s | PEX s |
|---|---|---|---|---|---|---|---|
| cmim_20 | 0 | True | 6.067e-13 / 6.032e-13 | 6.667e-13 / 6.632e-13 | 6.2 | 2.2 | 0.2 |
| cmim_arr3 | 0 | True | 4.612e-13 / 4.548e-13 | 5.062e-13 / 4.998e-13 | 6.5 | 2.4 | 0.2 |
| cmim_min | 0 | True | 9.545e-15 / 9.024e-15 | 1.041e-14 / 9.888e-15 | 7.2 | 2.3 | 0.2 |
| guard_n | 0 | True | - | - | 7.3 | 2.4 | 0.0 |
| guard_n_hv | 0 | True | - | - | 7.2 | 2.4 | 0.0 |
| guard_p | 0 | True | - | - | 6.8 | 2.3 | 0.0 |
| nhv_16f | 0 | True | 0.02397 / 0.02512 | 0.02148 / 0.02241 | 7.1 | 2.4 | 0.2 |
| nhv_4f | 0 | True | 0.004312 / 0.004331 | 0.003768 / 0.003783 | 7.1 | 2.3 | 0.2 |
| nhv_min | 0 | True | 0.0002519 / 0.0002526 | 0.0002172 / 0.0002177 | 7.1 | 2.4 | 0.2 |
| nlv_20f | 0 | True | 0.03948 / 0.04544 | 0.03223 / 0.03622 | 6.7 | 2.2 | 0.2 |
| nlv_2f | 0 | True | 0.000795 / 0.0008011 | 0.00063 / 0.0006339 | 6.9 | 2.3 | 0.2 |
| nlv_min | 0 | True | 0.000178 / 0.0001796 | 0.0001396 / 0.0001406 | 7.2 | 2.4 | 0.2 |
| phv_16f | 0 | True | 0.01178 / 0.01204 | 0.01012 / 0.01031 | 7.5 | 2.4 | 0.2 |
| phv_4f | 0 | True | 0.001972 / 0.001978 | 0.001595 / 0.001599 | 7.5 | 2.3 | 0.2 |
| phv_min | 0 | True | 0.0001215 / 0.0001217 | 9.938e-05 / 9.952e-05 | 7.6 | 2.4 | 0.2 |
| plv_16f | 0 | True | 0.004067 / 0.004152 | 0.00365 / 0.003723 | 7.6 | 2.4 | 0.2 |
| plv_4f | 0 | True | 0.001656 / 0.00167 | 0.001328 / 0.001338 | 7.5 | 2.2 | 0.2 |
| plv_min | 0 | True | 9.921e-05 / 9.973e-05 | 7.956e-05 / 7.993e-05 | 7.4 | 2.4 | 0.2 |
| rhigh_10 | 0 | True | 1.495e+04 / 1.494e+04 | 1.865e+04 / 1.864e+04 | 6.5 | 2.4 | 0.2 |
| rhigh_min | 0 | True | 1971 / 1941 | 2377 / 2347 | 6.3 | 2.3 | 0.2 |
| rhigh_serp | 0 | True | 6.652e+04 / 6.636e+04 | 8.271e+04 / 8.255e+04 | 6.7 | 2.5 | 0.2 |
| ring_2 | 0 | - | - | - | 6.7 | 0.0 | 0.0 |
| ring_80 | 0 | - | - | - | 6.3 | 0.0 | 0.0 |
| rppd_10 | 0 | True | 2650 / 2639 | 2907 / 2896 | 6.8 | 2.3 | 0.2 |
| rppd_min | 0 | True | 424.4 / 394.1 | 449.9 / 419.6 | 6.5 | 2.1 | 0.2 |
| rppd_serp | 0 | True | 1.356e+04 / 1.34e+04 | 1.483e+04 / 1.466e+04 | 6.8 | 2.5 | 0.2 |
| rsil_20 | 0 | True | 156.7 / 146.3 | 176 / 165.5 | 6.4 | 2.2 | 0.2 |
| rsil_min | 0 | True | 55.04 / 24.73 | 55.98 / 25.68 | 6.6 | 2.3 | 0.2 |
| rsil_serp | 0 | True | 347.1 / 255.9 | 375.3 / 284.2 | 6.1 | 2.2 | 0.2 |

Figures: MOS drain current (A) at |Vgs| = |Vds| = 1.2 V (lv) / 3.3 V (hv); resistor value (ohm) at 1 V; cap_cmim value (F) at 1 MHz. Times are one run on the build machine.
