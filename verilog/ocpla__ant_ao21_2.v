// ocpla__ant_ao21_2: X = G | (P & C), evaluated while CLK is high
//
// One ANT stage.  X follows G | (P & C) while CLK is high and holds while
// CLK is low, so the cell is a latch open on CLK high.  An input may rise
// while CLK is high and X follows it; a falling input must settle before
// CLK rises.
`timescale 1ns / 1ps

module ocpla__ant_ao21_2 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  G,
    input  P,
    input  C,
    input  CLK,
    output reg X
);
    always @(*)
        if (CLK)
            X = G | (P & C);
endmodule
