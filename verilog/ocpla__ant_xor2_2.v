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
    // specify block written by char/specify.tcl from ocpla__tt_025C_1v80.lib
    specify
    $width(posedge CLK, 0.093);
    (CLK => X) = (0.151, 0.056);
    $setuphold(posedge CLK, posedge A, -0.069, 0.080);
    $setuphold(posedge CLK, negedge A, -0.069, 0.084);
    $setuphold(posedge CLK, posedge A_N, -0.069, 0.084);
    $setuphold(posedge CLK, negedge A_N, -0.069, 0.080);
    $setuphold(posedge CLK, posedge B, -0.061, 0.073);
    $setuphold(posedge CLK, negedge B, -0.061, 0.073);
    $setuphold(posedge CLK, posedge B_N, -0.061, 0.073);
    $setuphold(posedge CLK, negedge B_N, -0.061, 0.073);
    endspecify
endmodule
