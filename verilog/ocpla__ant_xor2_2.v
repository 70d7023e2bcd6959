// ocpla__ant_xor2_2: X = A ^ B on dual-rail inputs, evaluated while CLK is high
//
// One ANT stage.  X follows the function while CLK is high and holds while
// CLK is low, so the cell is a latch open on CLK high.  The rails must be
// complementary (A_N = !A, B_N = !B) and change only while CLK is low.
`timescale 1ns / 1ps

module ocpla__ant_xor2_2 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  A,
    input  A_N,
    input  B,
    input  B_N,
    input  CLK,
    output reg X
);
    always @(*)
        if (CLK)
            X = (A & B_N) | (A_N & B);
endmodule
