* linkpad_clamp_cc_hv: capacitance-coupled power-rail ESD clamp, 3.3 V (iovdd to iovss)
* Same detector as the 1.2 V cell in sg13_hv devices; MCL is 8 rows x 20 fingers x 10 um.
* vdd/vss pass through on the ring buses and touch no device.
.SUBCKT linkpad_clamp_cc_hv iovdd iovss vdd vss
C0 iovdd a cap_cmim w=4u l=2.4u
MD1 a a d1 sub! sg13_hv_nmos W=0.5u L=2u
MD2 d1 d1 iovss sub! sg13_hv_nmos W=0.5u L=2u
MS b a iovss sub! sg13_hv_nmos W=1u L=0.45u
MPU b iovss iovdd nw_pu sg13_hv_pmos W=0.5u L=4u
MIP gate b iovdd nw_ip sg13_hv_pmos W=100u L=0.4u ng=10
MIN gate b iovss sub! sg13_hv_nmos W=10u L=0.45u ng=2
MCL iovdd gate iovss sub! sg13_hv_nmos W=1600u L=0.45u ng=160
RT1 iovss sub! ptap1 A=0.1905p P=1.87u
RT2 iovss sub! ptap1 A=0.1905p P=1.87u
RT3 iovss sub! ptap1 A=0.3p P=2.6u
RT4 iovss sub! ptap1 A=1.5p P=10.6u
RT5 iovss sub! ptap1 A=24p P=164.8u
RT6 iovdd nw_pu ntap1 A=0.1905p P=1.87u
RT7 iovdd nw_ip ntap1 A=3p P=20.6u
.ENDS
