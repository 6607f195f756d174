* linkpad_clamp_rc_lv: RC-triggered power-rail ESD clamp (vdd to vss)
* detector: R0 (rppd) from vdd to x, C0 (cap_cmim) from x to vss; 3 inverters to gate.
.SUBCKT linkpad_clamp_rc_lv vdd vss
R0 vdd x sub! rppd w=0.5u l=200u
C0 x vss cap_cmim w=40u l=40u
MP1 y1 x vdd vdd sg13_lv_pmos W=2u L=0.13u
MN1 y1 x vss sub! sg13_lv_nmos W=1u L=0.13u
MP2 y2 y1 vdd vdd sg13_lv_pmos W=8u L=0.13u
MN2 y2 y1 vss sub! sg13_lv_nmos W=4u L=0.13u
MP3 gate y2 vdd vdd sg13_lv_pmos W=60u L=0.13u
MN3 gate y2 vss sub! sg13_lv_nmos W=10u L=0.13u
MCL vdd gate vss sub! sg13_lv_nmos W=2000u L=0.13u
.ENDS linkpad_clamp_rc_lv
