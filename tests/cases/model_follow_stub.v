// stand-in for ocpla__ant_ao21_2 that prints when its inputs move
`timescale 1ns / 1ps
module ocpla__ant_ao21_2 (input G, input P, input C, input CLK, output X);
    assign X = CLK;
    always @(CLK) $display("@event CLK %b %0.3f", CLK, $realtime);
    always @(G) $display("@event G %b %0.3f", G, $realtime);
    always @(P) $display("@event P %b %0.3f", P, $realtime);
    always @(C) $display("@event C %b %0.3f", C, $realtime);
endmodule
