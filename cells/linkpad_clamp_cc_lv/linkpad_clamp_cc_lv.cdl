* linkpad_clamp_cc_lv: capacitance-coupled power-rail ESD clamp, 1.2 V (vdd to vss)
* Detector (the seed's form): C0 couples vdd onto node a; MD1/MD2, diode-connected in cascode,
* bleed a to vss; MS pulls b low while a is high; MPU is the weak always-on pull-up of b (its
* gate gt held at ground by the substrate tie RTG, not by the ring's vss bus: antenna, Ant.e);
* MIP/MIN invert b onto gate; MCL is the main clamp (6 rows x 34 fingers x 10 um).
* Hold path (issue 9): while the rail stays above the hold level (~1.5-1.9 V over the
* corners, above 1.2 V at ff 125 C) it keeps the clamp on, so a 2 kV HBM capacitor drains
* with the rail below 2.0 V.  Level stack: MGP (switch), MH (diode-connected, strong
* inversion) and RPD0..RPD2 (rppd) from vdd to gt, the substrate tie RTG's net (the rppd
* body is poly, which Ant.e follows: on the ring's vss bus MX/MX2's gates would carry the whole
* ring's metal, 8 Ant.e markers in blocks/lvds_demo); its node s drives MX, which pulls b low
* as MS does.  Enable latch: eb low opens MGP; MSE (gate = a, the coupling cap's node) arms
* it, MX2 (gate s) holds it, MPE (weak, as MPU) releases it once s falls, so at 1.2 V the
* stack carries no current (MGP off).  MCE, a PMOS gate capacitor from vdd to eb, makes eb
* follow a fast rail edge: the hold engages only after the detector (C0) has fired.
* iovdd/iovss pass through on the ring buses and touch no device.
* Each NMOS has its own ptap1 tie (the deck merges them), each PMOS its own NWell and ntap1.
.SUBCKT linkpad_clamp_cc_lv vdd vss iovdd iovss
C0 vdd a cap_cmim w=12u l=2.4u
MD1 a a d1 sub! sg13_lv_nmos W=6u L=4u
MD2 d1 d1 vss sub! sg13_lv_nmos W=6u L=4u
MS b a vss sub! sg13_lv_nmos W=1.5u L=0.13u
MPU b gt vdd nw_pu sg13_lv_pmos W=0.47u L=4.7u
RTG gt sub! ptap1 A=0.36p P=2.4u
MIP gate b vdd nw_ip sg13_lv_pmos W=60u L=0.13u ng=8
MIN gate b vss sub! sg13_lv_nmos W=30u L=0.13u ng=6
MGP h eb vdd nw_gp sg13_lv_pmos W=2u L=0.13u
MH h h s sub! sg13_lv_nmos W=1u L=2.5u
RPD0 s r1 sub! rppd w=0.5u l=4.3u
RPD1 r1 r2 sub! rppd w=0.5u l=4.3u
RPD2 r2 gt sub! rppd w=0.5u l=4.3u
MX b s vss sub! sg13_lv_nmos W=2u L=0.13u
MX2 eb s vss sub! sg13_lv_nmos W=8u L=0.13u
MSE eb a vss sub! sg13_lv_nmos W=3u L=0.13u
MCE vdd eb vdd nw_ce sg13_lv_pmos W=4u L=4u ng=2
MPE eb gt vdd nw_pe sg13_lv_pmos W=0.47u L=4.7u
MCL vdd gate vss sub! sg13_lv_nmos W=2040u L=0.13u ng=204
* ties: each NMOS's tap is its finger width x 0.3 um; each PMOS's ntap likewise
RT1 vss sub! ptap1 A=1.8p P=12.6u
RT2 vss sub! ptap1 A=1.8p P=12.6u
RT3 vss sub! ptap1 A=0.45p P=3.6u
RT4 vss sub! ptap1 A=1.5p P=10.6u
RT5 vss sub! ptap1 A=18p P=123.6u
RT8 vss sub! ptap1 A=0.6p P=4.6u
RT9 vss sub! ptap1 A=2.4p P=16.6u
RT10 vss sub! ptap1 A=0.9p P=6.6u
RT11 vss sub! ptap1 A=0.3p P=2.6u
RT6 vdd nw_pu ntap1 A=0.1905p P=1.87u
RT7 vdd nw_ip ntap1 A=2.25p P=15.6u
RT12 vdd nw_gp ntap1 A=0.6p P=4.6u
RT13 vdd nw_pe ntap1 A=0.1905p P=1.87u
RT14 vdd nw_ce ntap1 A=0.6p P=4.6u
.ENDS
