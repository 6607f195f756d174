* linkpad_lvds_tap: the LVDS pair tap.  PADP and PADN pass through (pair port at both side
* edges) and rise to the core edge on TopMetal2, between two vss shields: wires, no device.
* RT1: the substrate tie, a ptap1 strip 20.8 um x 2 um under the Metal3 vss bus, stacked into it.
* iovdd, iovss, vdd pass through on the ring buses and touch no device.
.SUBCKT linkpad_lvds_tap PADP PADN iovdd iovss vdd vss
RT1 vss sub! ptap1 A=41.6p P=45.6u
.ENDS
