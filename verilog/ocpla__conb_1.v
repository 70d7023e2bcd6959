// ocpla__conb_1: HI = 1, LO = 0
`timescale 1ns / 1ps

module ocpla__conb_1 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
