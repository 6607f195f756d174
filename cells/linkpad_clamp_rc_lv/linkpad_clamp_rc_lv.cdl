* linkpad_clamp_rc_lv: conventional RC-detector power-rail ESD clamp, 1.2 V (vdd to vss)
* R0..R8: rppd serpentine (9 x 0.5/10.5 um) from the rail to x; MC: NMOS gate capacitor
* from x to ground; MP1/MN1, MP2/MN2, MP3/MN3: three inverters x -> y1 -> y2 -> gate;
* MCL: the main clamp, the same as linkpad_clamp_cc_lv (6 rows x 34 fingers x 10 um).
* MCM: NMOS Miller cap from the clamp gate to x (inverted while clamping; issue 9): it damps
* the detector loop when the RC time runs out, but not enough: while the clamp holds the rail
* at ~0.58 V (3 V / 50 ohm pulse) the loop still dips (with the 9-body RC: 100 tt / 131 ss).
* Hold path (issue 9), as in linkpad_clamp_cc_lv: while the rail stays above the hold level it
* keeps the clamp on, so a 2 kV HBM capacitor drains with the rail below 2.0 V.  Level stack:
* MGP (switch), MH (diode-connected) and RPD0..RPD2 (rppd) from vdd to gt, the substrate tie
* RTG's net (rppd is poly, which Ant.e follows: on the ring's vss bus MX/MX2's gates would
* carry the whole ring's metal, 8 Ant.e markers in blocks/lvds_demo); its node s drives MX,
* which pulls x low (as the discharged RC does).  Enable latch: eb low opens MGP; MSE
* (gate = clamp gate) arms it, MX2 (gate s) holds it, MPE (weak, gate gt held at ground by
* the substrate tie RTG) releases it once s falls, so at 1.2 V the stack carries no current.
* iovdd iovss pass through on the ring buses and touch no device.
.SUBCKT linkpad_clamp_rc_lv vdd vss iovdd iovss
R0 vdd r1 sub! rppd w=0.5u l=10.5u
R1 r1 r2 sub! rppd w=0.5u l=10.5u
R2 r2 r3 sub! rppd w=0.5u l=10.5u
R3 r3 r4 sub! rppd w=0.5u l=10.5u
R4 r4 r5 sub! rppd w=0.5u l=10.5u
R5 r5 r6 sub! rppd w=0.5u l=10.5u
R6 r6 r7 sub! rppd w=0.5u l=10.5u
R7 r7 r8 sub! rppd w=0.5u l=10.5u
R8 r8 x sub! rppd w=0.5u l=10.5u
MC vss x vss sub! sg13_lv_nmos W=20u L=10u ng=2
MN1 y1 x vss sub! sg13_lv_nmos W=1u L=0.13u
MP1 y1 x vdd nw1 sg13_lv_pmos W=2u L=0.13u
MN2 y2 y1 vss sub! sg13_lv_nmos W=4u L=0.13u ng=2
MP2 y2 y1 vdd nw2 sg13_lv_pmos W=8u L=0.13u ng=2
MN3 gate y2 vss sub! sg13_lv_nmos W=10u L=0.13u ng=2
MP3 gate y2 vdd nw3 sg13_lv_pmos W=60u L=0.13u ng=8
MCM x gate x sub! sg13_lv_nmos W=20u L=2u ng=2
MGP h eb vdd nw_gp sg13_lv_pmos W=2u L=0.13u
MH h h s sub! sg13_lv_nmos W=1u L=2.5u
RPD0 s q1 sub! rppd w=0.5u l=4.3u
RPD1 q1 q2 sub! rppd w=0.5u l=4.3u
RPD2 q2 gt sub! rppd w=0.5u l=4.3u
MX x s vss sub! sg13_lv_nmos W=4u L=0.13u
MX2 eb s vss sub! sg13_lv_nmos W=8u L=0.13u
MSE eb gate vss sub! sg13_lv_nmos W=4u L=0.13u
MPE eb gt vdd nw_pe sg13_lv_pmos W=0.47u L=4.7u
RTG gt sub! ptap1 A=0.36p P=2.4u
MCL vdd gate vss sub! sg13_lv_nmos W=2040u L=0.13u ng=204
* vss ties: each NMOS's tap is its finger width x 0.3 um (merged by the deck: RT1 is those of
* MC, MN1..MN3, MCM and MCL; RT5..RT8 those of MX, MX2, MSE, MH)
RT1 vss sub! ptap1 A=26.4p P=182.6u
RT5 vss sub! ptap1 A=1.2p P=8.6u
RT6 vss sub! ptap1 A=2.4p P=16.6u
RT7 vss sub! ptap1 A=1.2p P=8.6u
RT8 vss sub! ptap1 A=0.3p P=2.6u
RT2 vdd nw1 ntap1 A=0.6p P=4.6u
RT3 vdd nw2 ntap1 A=1.2p P=8.6u
RT4 vdd nw3 ntap1 A=2.25p P=15.6u
RT9 vdd nw_gp ntap1 A=0.6p P=4.6u
RT10 vdd nw_pe ntap1 A=0.1905p P=1.87u
.ENDS
