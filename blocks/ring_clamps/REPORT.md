# ring_clamps results (2026-12-16 04:15, NUM_CORES=2)

- cells: linkpad_clamp_cc_hv, linkpad_clamp_cc_lv, linkpad_clamp_rc_hv, linkpad_clamp_rc_lv
- die: [1070.0, 1070.0] um
- t_build_cells: 0.3 s
- t_orfs: 46.6 s
- t_supply: 0.2 s
- t_drc: 241.9 s
- t_lvs: 25.1 s
- t_png: 2.0 s
- t_total: 316.1 s

## Supply pins: OK (16 pins)
```
OK u_linkpad_clamp_cc_hv linkpad_clamp_cc_hv iovdd net=IOVDD peers=71 IO_CORNER_NORTH_EAST_INST:iovdd IO_CORNER_NORTH_WEST_INST:iovdd IO_CORNER_SOUTH_EAST_INST:iovdd IO_CORNER_SOUTH_WEST_INST:iovdd
OK u_linkpad_clamp_cc_hv linkpad_clamp_cc_hv iovss net=IOVSS peers=71 IO_CORNER_NORTH_EAST_INST:iovss IO_CORNER_NORTH_WEST_INST:iovss IO_CORNER_SOUTH_EAST_INST:iovss IO_CORNER_SOUTH_WEST_INST:iovss
OK u_linkpad_clamp_cc_hv linkpad_clamp_cc_hv vdd net=VDD peers=71 IO_CORNER_NORTH_EAST_INST:vdd IO_CORNER_NORTH_WEST_INST:vdd IO_CORNER_SOUTH_EAST_INST:vdd IO_CORNER_SOUTH_WEST_INST:vdd
OK u_linkpad_clamp_cc_hv linkpad_clamp_cc_hv vss net=VSS peers=71 IO_CORNER_NORTH_EAST_INST:vss IO_CORNER_NORTH_WEST_INST:vss IO_CORNER_SOUTH_EAST_INST:vss IO_CORNER_SOUTH_WEST_INST:vss
OK u_linkpad_clamp_cc_lv linkpad_clamp_cc_lv iovdd net=IOVDD peers=71 IO_CORNER_NORTH_EAST_INST:iovdd IO_CORNER_NORTH_WEST_INST:iovdd IO_CORNER_SOUTH_EAST_INST:iovdd IO_CORNER_SOUTH_WEST_INST:iovdd
OK u_linkpad_clamp_cc_lv linkpad_clamp_cc_lv iovss net=IOVSS peers=71 IO_CORNER_NORTH_EAST_INST:iovss IO_CORNER_NORTH_WEST_INST:iovss IO_CORNER_SOUTH_EAST_INST:iovss IO_CORNER_SOUTH_WEST_INST:iovss
OK u_linkpad_clamp_cc_lv linkpad_clamp_cc_lv vdd net=VDD peers=71 IO_CORNER_NORTH_EAST_INST:vdd IO_CORNER_NORTH_WEST_INST:vdd IO_CORNER_SOUTH_EAST_INST:vdd IO_CORNER_SOUTH_WEST_INST:vdd
OK u_linkpad_clamp_cc_lv linkpad_clamp_cc_lv vss net=VSS peers=71 IO_CORNER_NORTH_EAST_INST:vss IO_CORNER_NORTH_WEST_INST:vss IO_CORNER_SOUTH_EAST_INST:vss IO_CORNER_SOUTH_WEST_INST:vss
OK u_linkpad_clamp_rc_hv linkpad_clamp_rc_hv iovdd net=IOVDD peers=71 IO_CORNER_NORTH_EAST_INST:iovdd IO_CORNER_NORTH_WEST_INST:iovdd IO_CORNER_SOUTH_EAST_INST:iovdd IO_CORNER_SOUTH_WEST_INST:iovdd
OK u_linkpad_clamp_rc_hv linkpad_clamp_rc_hv iovss net=IOVSS peers=71 IO_CORNER_NORTH_EAST_INST:iovss IO_CORNER_NORTH_WEST_INST:iovss IO_CORNER_SOUTH_EAST_INST:iovss IO_CORNER_SOUTH_WEST_INST:iovss
OK u_linkpad_clamp_rc_hv linkpad_clamp_rc_hv vdd net=VDD peers=71 IO_CORNER_NORTH_EAST_INST:vdd IO_CORNER_NORTH_WEST_INST:vdd IO_CORNER_SOUTH_EAST_INST:vdd IO_CORNER_SOUTH_WEST_INST:vdd
OK u_linkpad_clamp_rc_hv linkpad_clamp_rc_hv vss net=VSS peers=71 IO_CORNER_NORTH_EAST_INST:vss IO_CORNER_NORTH_WEST_INST:vss IO_CORNER_SOUTH_EAST_INST:vss IO_CORNER_SOUTH_WEST_INST:vss
OK u_linkpad_clamp_rc_lv linkpad_clamp_rc_lv iovdd net=IOVDD peers=71 IO_CORNER_NORTH_EAST_INST:iovdd IO_CORNER_NORTH_WEST_INST:iovdd IO_CORNER_SOUTH_EAST_INST:iovdd IO_CORNER_SOUTH_WEST_INST:iovdd
OK u_linkpad_clamp_rc_lv linkpad_clamp_rc_lv iovss net=IOVSS peers=71 IO_CORNER_NORTH_EAST_INST:iovss IO_CORNER_NORTH_WEST_INST:iovss IO_CORNER_SOUTH_EAST_INST:iovss IO_CORNER_SOUTH_WEST_INST:iovss
OK u_linkpad_clamp_rc_lv linkpad_clamp_rc_lv vdd net=VDD peers=71 IO_CORNER_NORTH_EAST_INST:vdd IO_CORNER_NORTH_WEST_INST:vdd IO_CORNER_SOUTH_EAST_INST:vdd IO_CORNER_SOUTH_WEST_INST:vdd
OK u_linkpad_clamp_rc_lv linkpad_clamp_rc_lv vss net=VSS peers=71 IO_CORNER_NORTH_EAST_INST:vss IO_CORNER_NORTH_WEST_INST:vss IO_CORNER_SOUTH_EAST_INST:vss IO_CORNER_SOUTH_WEST_INST:vss
CONTROL core_supply_pins=74 tied_before_global_connect=0
BAD 0
```

## DRC: 718 markers, 0 in or touching a linkpad cell (241.6 s)

| rule | owner (top-level instance masters touched) | markers |
|---|---|---|
| Pad.d1R | bondpad_70x70+sg13g2_Filler10000+sg13g2_Filler2000+sg13g2_Filler400+sg13g2_Filler4000+sg13g2_IOPadIOVdd+sg13g2_IOPadIOVss+sg13g2_IOPadIn+sg13g2_IOPadOut4mA+sg13g2_IOPadVdd+sg13g2_IOPadVss | 4 |
| Pad.fR_M2 | sg13g2_IOPadIOVdd | 24 |
| Pad.fR_M2 | sg13g2_IOPadIOVss | 4 |
| Pad.fR_M2 | sg13g2_IOPadIn | 9 |
| Pad.fR_M2 | sg13g2_IOPadOut4mA | 12 |
| Pad.fR_M2 | sg13g2_IOPadVdd | 24 |
| Pad.fR_M2 | sg13g2_IOPadVss | 4 |
| Pad.fR_M3 | sg13g2_IOPadIOVdd | 1 |
| Pad.fR_M3 | sg13g2_IOPadIOVss | 1 |
| Pad.fR_M3 | sg13g2_IOPadIn | 3 |
| Pad.fR_M3 | sg13g2_IOPadOut4mA | 4 |
| Pad.fR_M3 | sg13g2_IOPadVdd | 1 |
| Pad.fR_M3 | sg13g2_IOPadVss | 1 |
| Pad.fR_M4 | sg13g2_IOPadIOVdd | 1 |
| Pad.fR_M4 | sg13g2_IOPadIOVss | 1 |
| Pad.fR_M4 | sg13g2_IOPadIn | 3 |
| Pad.fR_M4 | sg13g2_IOPadOut4mA | 4 |
| Pad.fR_M4 | sg13g2_IOPadVdd | 1 |
| Pad.fR_M4 | sg13g2_IOPadVss | 1 |
| Pad.fR_M5 | sg13g2_IOPadIOVdd | 1 |
| Pad.fR_M5 | sg13g2_IOPadIOVss | 1 |
| Pad.fR_M5 | sg13g2_IOPadIn | 3 |
| Pad.fR_M5 | sg13g2_IOPadOut4mA | 4 |
| Pad.fR_M5 | sg13g2_IOPadVdd | 1 |
| Pad.fR_M5 | sg13g2_IOPadVss | 1 |
| Pad.fR_TM1 | sg13g2_IOPadIOVdd | 1 |
| Pad.fR_TM1 | sg13g2_IOPadIOVss | 1 |
| Pad.fR_TM1 | sg13g2_IOPadIn | 3 |
| Pad.fR_TM1 | sg13g2_IOPadOut4mA | 4 |
| Pad.fR_TM1 | sg13g2_IOPadVdd | 1 |
| Pad.fR_TM1 | sg13g2_IOPadVss | 1 |
| Pad.fR_TM2 | sg13g2_IOPadIOVdd | 4 |
| Pad.fR_TM2 | sg13g2_IOPadIOVss | 1 |
| Pad.fR_TM2 | sg13g2_IOPadIn | 3 |
| Pad.fR_TM2 | sg13g2_IOPadOut4mA | 4 |
| Pad.fR_TM2 | sg13g2_IOPadVdd | 4 |
| Pad.fR_TM2 | sg13g2_IOPadVss | 1 |
| Pad.kR | bondpad_70x70 | 576 |

## LVS (deep)

| cell | cell in merged GDS | in place (clip of instance box) |
|---|---|---|
| linkpad_clamp_cc_hv | match | u_linkpad_clamp_cc_hv: match |
| linkpad_clamp_cc_lv | match | u_linkpad_clamp_cc_lv: match |
| linkpad_clamp_rc_hv | match | u_linkpad_clamp_rc_hv: match |
| linkpad_clamp_rc_lv | match | u_linkpad_clamp_rc_lv: match |
