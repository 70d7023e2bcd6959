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
endmodule
