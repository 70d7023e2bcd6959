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
endmodule
