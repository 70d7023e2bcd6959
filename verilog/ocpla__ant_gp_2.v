// ocpla__ant_gp_2: P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high
//
// Two ANT stages on dual-rail inputs.  Each output follows its N-block
// function while CLK is high and holds while CLK is low, so the cell is a
// latch open on CLK high.  The rails must be complementary (A_N = !A,
// B_N = !B) and change only while CLK is low.
`timescale 1ns / 1ps

module ocpla__ant_gp_2 (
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
    output reg P_N,
    output reg G_N
);
    always @(*)
        if (CLK) begin
            P_N = (A & B) | (A_N & B_N);
            G_N = A_N | B_N;
        end
    // specify block written by char/specify.tcl from ocpla__tt_025C_1v80.lib
    specify
    $width(posedge CLK, 0.127);
    (CLK => P_N) = (0.152, 0.057);
    (CLK => G_N) = (0.130, 0.056);
    $setuphold(posedge CLK, posedge A, -0.057, 0.080);
    $setuphold(posedge CLK, negedge A, -0.073, 0.088);
    $setuphold(posedge CLK, posedge A_N, -0.073, 0.088);
    $setuphold(posedge CLK, negedge A_N, -0.057, 0.080);
    $setuphold(posedge CLK, posedge B, -0.057, 0.073);
    $setuphold(posedge CLK, negedge B, -0.065, 0.073);
    $setuphold(posedge CLK, posedge B_N, -0.065, 0.073);
    $setuphold(posedge CLK, negedge B_N, -0.057, 0.073);
    endspecify
endmodule
