// ocpla__tap: well and substrate ties, no logic
`timescale 1ns / 1ps

module ocpla__tap (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
