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
    // specify block written by char/specify.tcl from ocpla__tt_025C_1v80.lib
    specify
    $width(posedge CLK, 0.093);
    (CLK => X) = (0.150, 0.056);
    (G => X) = 0.132;
    (P => X) = 0.143;
    (C => X) = 0.148;
    $setuphold(posedge CLK, negedge G, -0.057, 0.069);
    $setuphold(negedge CLK, posedge G, 0.076, -0.034);
    $setuphold(posedge CLK, negedge P, -0.069, 0.080);
    $setuphold(negedge CLK, posedge P, 0.084, -0.042);
    $setuphold(posedge CLK, negedge C, -0.061, 0.073);
    $setuphold(negedge CLK, posedge C, 0.088, -0.050);
    endspecify
endmodule
