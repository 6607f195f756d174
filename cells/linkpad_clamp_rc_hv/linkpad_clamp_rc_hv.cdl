* linkpad_clamp_rc_hv: RC-triggered power-rail ESD clamp (iovdd to iovss)
* detector: R0 (rppd) from iovdd to x, C0 (cap_cmim) from x to iovss; 3 inverters to gate.
.SUBCKT linkpad_clamp_rc_hv iovdd iovss
R0 iovdd x sub! rppd w=0.5u l=200u
C0 x iovss cap_cmim w=40u l=40u
MP1 y1 x iovdd iovdd sg13_hv_pmos W=2u L=0.45u
MN1 y1 x iovss sub! sg13_hv_nmos W=1u L=0.45u
MP2 y2 y1 iovdd iovdd sg13_hv_pmos W=8u L=0.45u
MN2 y2 y1 iovss sub! sg13_hv_nmos W=4u L=0.45u
MP3 gate y2 iovdd iovdd sg13_hv_pmos W=100u L=0.45u
MN3 gate y2 iovss sub! sg13_hv_nmos W=10u L=0.45u
MCL iovdd gate iovss sub! sg13_hv_nmos W=2000u L=0.45u
.ENDS linkpad_clamp_rc_hv
