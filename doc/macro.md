# ocpla__cla8

ocpla__cla8 is an 8-bit carry-lookahead adder that computes {CO, S} = A + B + CI from our own ANT dynamic cells. It follows the PLA-styled adder of "Power-Aware Design of An 8-Bit Pipelining ANT-Based CLA Using Data Transition Detection" and, as in the two-cycle schedule of Section 2.3 of that paper, it takes a new operand pair on every clock and delivers the sum two cycles later. It is a block with its own taps, LEF class BLOCK and pins on met2 at its edges, rated at 1000 MHz at tt_025C_1v80 and 500 MHz at ss_100C_1v60.

The macro is not built yet.

## Carries and stages

We number carries as the carry into each bit. C0 is CI, C(i) is the sum of products given by Eq. (1) in Section 2.2 of the paper, S(i) = P(i) xor C(i) and CO = C8, with P(i) = A(i) xor B(i) and G(i) = A(i) and B(i). For 8 bits Eq. (1) has 44 product terms of 1 to 9 literals, and each term is one row of the PLA.

The pipeline has four half-cycle stages. Phase 1 is CLK high and phase 2 is CLK low.

| Stage | Phase | Cells | Computes |
| --- | --- | --- | --- |
| 1 | phase 1, cycle 1 | operand inverters, 9 ant_gp_2 (one for CI) | P_N(i), G_N(i) and !C0 |
| 2 | phase 2, cycle 1 | 44 rows of ant_or1_2 to ant_or9_2, 9 ant_or1_2 delaying P_N and !C0 | !T for each product term T |
| 3 | phase 1, cycle 2 | inverters, 8 rows of ant_or2_2 to ant_or9_2, 9 ant_or1_2 delaying P_N and !C0 | C1 to C8 |
| 4 | phase 2, cycle 2 | inverters, 8 ant_xor2_2, one ant_or1_2 for CO | S(i) and CO |

The two internal phases come from a non-overlapping generator of two cross-coupled nor2_2, which drives a clkbuf_8 tree on each phase. The dead time at both edges is taken out of each half-cycle, which leaves about 380 ps for an evaluate at 1 GHz. Every ANT output floats while it holds, so the clock must run at 5 MHz or more at 50% duty (no phase longer than 100 ns) and must never stop.

The Liberty and Verilog model the macro as a rising-edge register on the operands, a second rising-edge register and an output latch that is open while CLK is low.

## Pins

| Pin | Direction | Meaning |
| --- | --- | --- |
| A[7:0], B[7:0] | input | operands, which must be held steady while CLK is high and changed only while it is low, unless the operand latches of rule 1 are in |
| CI | input | carry in, timed as the operands |
| CLK | input | clock, 50% duty, 5 MHz or faster |
| S[7:0] | output | sum of the pair taken at the first rising edge, to be sampled at the third rising edge (rule 2) |
| CO | output | carry out, aligned with S |
| VPWR, VGND | supply | power and ground |

## Rules from the second review

Four cases were found by reading the plan a second time, and none of them has been simulated. Each gives a requirement of the macro, and each stays on the pending list under its row until the macro is built and the named test runs.

1. Operand latches (`plan:macro:operand_latches`). A, B and CI must pass through latches inside the macro that are transparent only while its internal phase 1 is low. The macro states setup and hold about the rising edge of CLK only, measured at its pins, and a bench moves the operands during the high phase. Without the latches, a user's rising-edge register can change an operand while CLK is still high. For example, at tt and 250 MHz, A0 falling at 900 ps into the high phase with B0 = 0 raises A_N and lets the P_N stage of bit 0 pass, so the sum is wrong. The Verilog model, which took A0 at the rising edge, still shows the right sum, and STA passes because it checks a falling-edge hold against the previous fall.

2. Sample time (`plan:macro:sample_time`). The macro benches must sample S and CO one register setup before the third rising edge at the CLK pin, and stage 4 is budgeted as the half period less the clock-tree delay, the dead time and that setup. This is needed because phase 2 rises a clock-tree delay D plus about 120 ps of dead time after the CLK pin falls, so a full 380 ps stage 4 would end 500 ps + D after the second falling edge, which at 1 GHz is after the user's register has sampled.

3. Output buffers (`plan:macro:output_buffers`). Every S and CO pin must be driven through a static non-inverting buffer inside the macro, and the buffer's delay is counted in stage 4. Without it the user's routed output nets float while CLK is high and pick up coupled charge (a 1.8 V step with 40% coupling lifts a held-low S to about 0.7 V).

4. Term list test (`plan:macro:term_list_test`). A unit test must evaluate the generated term list for all 131,072 values of A, B and CI and compare every carry with model/adder.py. The same list writes the macro's schematic and its layout, so LVS cannot find an error in it. A missing term is also easy to miss in simulation. Without G1·P2·…·P7 of C8, CO is wrong for only about 1 pair in 256, which 200 random pairs miss with a probability of about 46%.
