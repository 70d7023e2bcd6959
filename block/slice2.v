// slice2: 2-bit adder slice, {CO, S} = A + B + CI, on two clock phases
//
// A, B and CI are taken while CLK is high (ph1), carry and S0 are formed
// while CLK is low (ph2), and S1 and CO while CLK is high again (ph1), so
// the sum of operands set up before one rising edge of CLK holds from the
// next high phase until the edge after it.  ANT stages of one phase never
// drive each other; the inverters between phases are static.
//
// The operands must hold until ph1 has fallen, one clkbuf_8 delay after CLK
// falls, since gp0 and gp1 evaluate until then.
`timescale 1ns / 1ps

module slice2 (
    input  CLK,
    input  [1:0] A,
    input  [1:0] B,
    input  CI,
    output [1:0] S,
    output CO,
    output [1:0] T,
    output TC
);
    wire ph1, ph2;
    wire a0_n, a1_n, b0_n, b1_n;
    wire p0_n, g0_n, p1_n, g1_n, p0, g0, p1, g1;
    wire ci1, ci1_n;
    wire s0, c1, c1_n, g1d, p1d, p1d_n;
    wire hi, lo, t1_c;

    // ties for unused ANT inputs
    ocpla__conb_1 tie (.HI(hi), .LO(lo));

    // clock phases
    ocpla__clkbuf_8 clock_buffer (.A(CLK), .X(ph1));
    ocpla__inv_4 clock_invert (.A(ph1), .Y(ph2));

    // operand complements
    ocpla__inv_4 invert_a0 (.A(A[0]), .Y(a0_n));
    ocpla__inv_4 invert_a1 (.A(A[1]), .Y(a1_n));
    ocpla__inv_4 invert_b0 (.A(B[0]), .Y(b0_n));
    ocpla__inv_4 invert_b1 (.A(B[1]), .Y(b1_n));

    // ph1: generate and propagate, carry in held
    ocpla__ant_gp_2 gp0 (.A(A[0]), .A_N(a0_n), .B(B[0]), .B_N(b0_n), .CLK(ph1), .P_N(p0_n), .G_N(g0_n));
    ocpla__ant_gp_2 gp1 (.A(A[1]), .A_N(a1_n), .B(B[1]), .B_N(b1_n), .CLK(ph1), .P_N(p1_n), .G_N(g1_n));
    ocpla__ant_ao21_2 hold_ci (.G(lo), .P(hi), .C(CI), .CLK(ph1), .X(ci1));

    ocpla__inv_4 invert_p0 (.A(p0_n), .Y(p0));
    ocpla__inv_4 invert_g0 (.A(g0_n), .Y(g0));
    ocpla__inv_4 invert_p1 (.A(p1_n), .Y(p1));
    ocpla__inv_4 invert_g1 (.A(g1_n), .Y(g1));
    ocpla__inv_4 invert_ci1 (.A(ci1), .Y(ci1_n));

    // ph2: bit 0 sum and carry, bit 1 held
    ocpla__ant_xor2_2 sum0 (.A(p0), .A_N(p0_n), .B(ci1), .B_N(ci1_n), .CLK(ph2), .X(s0));
    ocpla__ant_ao21_2 carry1 (.G(g0), .P(p0), .C(ci1), .CLK(ph2), .X(c1));
    ocpla__ant_ao21_2 hold_g1 (.G(g1), .P(lo), .C(lo), .CLK(ph2), .X(g1d));
    ocpla__ant_or4_2 hold_p1 (.A(p1), .B(lo), .C(lo), .D(lo), .CLK(ph2), .X(p1d));

    ocpla__inv_4 invert_c1 (.A(c1), .Y(c1_n));
    ocpla__inv_4 invert_p1d (.A(p1d), .Y(p1d_n));

    // ph1 of the next cycle: bit 1 sum, carry out, S0 aligned
    ocpla__ant_xor2_2 sum1 (.A(p1d), .A_N(p1d_n), .B(c1), .B_N(c1_n), .CLK(ph1), .X(S[1]));
    ocpla__ant_ao21_2 carry_out (.G(g1d), .P(p1d), .C(c1), .CLK(ph1), .X(CO));
    ocpla__ant_ao21_2 hold_s0 (.G(s0), .P(lo), .C(lo), .CLK(ph1), .X(S[0]));

    // static A + B
    ocpla__ha_2 static_0 (.A(A[0]), .B(B[0]), .SUM(T[0]), .COUT(t1_c));
    ocpla__fa_2 static_1 (.A(A[1]), .B(B[1]), .CIN(t1_c), .SUM(T[1]), .COUT(TC));
endmodule
