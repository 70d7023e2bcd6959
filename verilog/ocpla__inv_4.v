// ocpla__inv_4: Y = !A
`timescale 1ns / 1ps

module ocpla__inv_4 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
    // specify block written by char/specify.tcl from ocpla__tt_025C_1v80.lib
    specify
    (A => Y) = (0.059, 0.033);
    endspecify
endmodule
