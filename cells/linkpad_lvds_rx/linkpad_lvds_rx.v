// linkpad_lvds_rx: LVDS receiver pad pair.  Behavioural model: Y = EN ? (PADP > PADN) : 0.
// PADP/PADN carry the pair as complementary logic levels; IBIAS (100 uA from the
// bias cell) and the supplies have no logic function here.  No failsafe: with equal
// inputs (no differential voltage) the cell's output depends on its history and on
// common-mode steps (its static hysteresis is under 0.1 mV: DATASHEET.md), so the model gives x there.
`timescale 1ns/1ps
module linkpad_lvds_rx (PADP, PADN, EN, IBIAS, Y, iovdd, iovss, vdd, vss);
    input PADP, PADN, EN, IBIAS;
    output Y;
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
    assign Y = !EN ? 1'b0 : (PADP === PADN) ? 1'bx : (PADP > PADN);
endmodule
