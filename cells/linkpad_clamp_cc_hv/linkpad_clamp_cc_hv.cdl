* linkpad_clamp_cc_hv: capacitance-coupled power-rail ESD clamp (iovdd to iovss)
* detector: C0 couples iovdd onto node a; MD1/MD2 diode-connected cascode discharge a;
* MS pulls b low while a is high; MPU is the weak pull-up of b; MIP/MIN invert b onto gate.
.SUBCKT linkpad_clamp_cc_hv iovdd iovss
C0 iovdd a cap_cmim w=2.6u l=2.6u
MD1 a a d1 sub! sg13_hv_nmos W=0.5u L=2u
MD2 d1 d1 iovss sub! sg13_hv_nmos W=0.5u L=2u
MS b a iovss sub! sg13_hv_nmos W=1u L=0.45u
MPU b iovss iovdd iovdd sg13_hv_pmos W=0.3u L=4u
MIP gate b iovdd iovdd sg13_hv_pmos W=100u L=0.4u
MIN gate b iovss sub! sg13_hv_nmos W=10u L=0.45u
MCL iovdd gate iovss sub! sg13_hv_nmos W=2000u L=0.45u
.ENDS linkpad_clamp_cc_hv
