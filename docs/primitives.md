# Primitives: parameter sets proven

Each row is one test structure of tests/cases/primitives.toml run by `make test`: kit DRC (`run_drc.py --no_density`, recommended rules on), kit KLayout LVS against the hand CDL in the case, Magic extraction (R and C) and an ngspice figure at tt and ss on the extracted netlist next to the same figure on the CDL.

| case | DRC markers | LVS | figure tt: extracted / schematic | ss |
|---|---|---|---|---|

Figures: MOS drain current (A) at |Vgs| = |Vds| = 1.2 V (lv) / 3.3 V (hv); resistor value (ohm) at 1 V; cap_cmim value (F) at 1 MHz. (Run times are not written here: a committed file holds only what a rebuild writes again.)
