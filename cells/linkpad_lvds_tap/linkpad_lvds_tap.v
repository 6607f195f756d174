// linkpad_lvds_tap: LVDS pair tap: the pair port (PADP, PADN) brought up to the core edge on TopMetal2,
// between two vss shields.  Behavioural model: wires only; the pins only connect.
`timescale 1ns/1ps
module linkpad_lvds_tap (PADP, PADN, iovdd, iovss, vdd, vss);
    inout PADP;
    inout PADN;
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
endmodule
