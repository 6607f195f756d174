* linkpad_clamp_cc_lv: capacitance-coupled power-rail ESD clamp (vdd to vss)
* detector: C0 couples vdd onto node a; MD1/MD2 diode-connected cascode discharge a;
* MS pulls b low while a is high; MPU is the weak pull-up of b; MIP/MIN invert b onto gate.
.SUBCKT linkpad_clamp_cc_lv vdd vss
C0 vdd a cap_cmim w=2.6u l=2.6u
MD1 a a d1 sub! sg13_lv_nmos W=0.5u L=2u
MD2 d1 d1 vss sub! sg13_lv_nmos W=0.5u L=2u
MS b a vss sub! sg13_lv_nmos W=1u L=0.13u
MPU b vss vdd vdd sg13_lv_pmos W=0.3u L=4u
MIP gate b vdd vdd sg13_lv_pmos W=60u L=0.13u
MIN gate b vss sub! sg13_lv_nmos W=10u L=0.13u
MCL vdd gate vss sub! sg13_lv_nmos W=2000u L=0.13u
.ENDS linkpad_clamp_cc_lv
