# ocpla__cla8

ocpla__cla8 is an 8-bit carry-lookahead adder that computes {CO, S} = A + B + CI from our own ANT dynamic cells. It follows the PLA-styled adder of "Power-Aware Design of An 8-Bit Pipelining ANT-Based CLA Using Data Transition Detection" and, as in the two-cycle schedule of Section 2.3 of that paper, it takes a new operand pair on every clock and delivers the sum two cycles later. It is a block with its own taps, LEF class BLOCK and pins on met2 at its edges, rated at 1000 MHz at tt_025C_1v80 and 500 MHz at ss_100C_1v60.

The macro is not built yet.

## Carries and stages

We number carries as the carry into each bit. C0 is CI, C(i) is the sum of products given by Eq. (1) in Section 2.2 of the paper, S(i) = P(i) xor C(i) and CO = C8, with P(i) = A(i) xor B(i) and G(i) = A(i) and B(i). For 8 bits Eq. (1) has 44 product terms of 1 to 9 literals, and each term is one row of the PLA.

The pipeline has four half-cycle stages. Phase 1 is CLK high and phase 2 is CLK low.

| Stage | Phase | Cells | Computes |
| --- | --- | --- | --- |
| 1 | phase 1, cycle 1 | operand latches (latch_2) giving both rails, 9 ant_gp_2 (one for CI) | P_N(i), G_N(i) and !C0 |
| 2 | phase 2, cycle 1 | 44 rows of ant_or1_2 to ant_or9_2, 9 ant_or1_2 delaying P_N and !C0 | !T for each product term T |
| 3 | phase 1, cycle 2 | inverters, 8 rows of ant_or2_2 to ant_or9_2, 9 ant_or1_2 delaying P_N and !C0 | C1 to C8 |
| 4 | phase 2, cycle 2 | inverters, 8 ant_xor2_2 and one ant_or1_2 giving the complements of S and CO, an inv_4 on every output pin | S(i) and CO |

The two internal phases of stages 1 to 3 come from a non-overlapping generator of two cross-coupled nor2_2, which drives a clkbuf_8 tree on each phase. Stage 4 and the gate of the operand latches also use short branches from the CLK pin (rules 1 and 2). The dead time at both edges is taken out of each half-cycle, which leaves about 380 ps for an evaluate at 1 GHz. Every ANT output floats while it holds, so the clock must run at 5 MHz or more at 50% duty (no phase longer than 100 ns) and must never stop.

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

Four cases were found by reading the plan a second time, and none of them has been simulated. Each gives a requirement of the macro, and each stays on the pending list under its row until the macro is built and the named test runs. A review of these rules found four faults in them (R12 to R15 of doc/design_review.rst), which moved the latch gate and stage 4's clock, made the exhaustive test read the schematic and added signoff's macro runs to the CI budget. The rules below include those changes.

1. Operand latches (`plan:macro:operand_latches`, `plan:macro:latch_gate`). A, B and CI must pass through latches inside the macro that are transparent only while GATE_N is low. GATE_N is the OR of a one-buffer copy of CLK and phase 1 (a nor2_2 and an inverter), so the latches close about 50 ps after CLK rises at the pin and open again only after phase 1 has fallen and stage 1 has stopped evaluating. The macro states setup and hold about the rising edge of CLK only, measured at its pins. Without the latches, a user's rising-edge register can change an operand while CLK is still high. For example, at tt and 250 MHz, A0 falling at 900 ps into the high phase with B0 = 0 raises A_N and lets the P_N stage of bit 0 pass, so the sum is wrong. The Verilog model, which took A0 at the rising edge, still shows the right sum, and STA passes because it checks a falling-edge hold against the previous fall. Phase 1 alone would close the latches too late (R13). At tt it rises at the latches about 315 ps after CLK, counting the generator, the tree and the dead time, while a kit dfxtp_1 on the same clock can move an operand from 265 ps. Every macro bench therefore moves the operands at the smallest clock-to-Q of dfxtp_1 after each rising edge, as a kit register on the same clock would, and prints hold_margin_ps, the smallest time from a latch closing to that move. The macro's hold about the rising edge must be shorter than that clock-to-Q.

2. Sample time and stage-4 clock (`plan:macro:sample_time`, `plan:macro:stage4_clock`). The macro benches must sample S and CO one dfxtp_1 setup before the third rising edge at the CLK pin, and print sample_margin_ps, the smallest time from an output settling within 10% of its rail to that point. Clocked by phase 2 through the generator and a tree, stage 4 would miss it (R12). At tt and 1 GHz phase 1 falls about 190 ps after the second falling edge at the pin, phase 2 rises at stage 4 120 ps of dead time later, at 310 ps, and a 79 ps evaluate and a 29 ps inverter put S0 at 418 ps. The sample point is 500 ps less the 114 ps setup of dfxtp_1, at 386 ps. Stage 4 therefore has its own clock, a one-buffer branch from the CLK pin of about 60 ps that drives only its nine ANT stages, with no dead time against stage 3. Stage 3's evaluate is budgeted as the half period plus that branch delay, less the phase-1 insertion delay and the rail inverter, so stage 3 has settled before the stage-4 clock rises. Because the branch is the faster clock, stage 4 stops evaluating before phase 1 rises again at stage 3, and cla8_overlap checks that pair. S and CO are then valid from about 190 ps after the second falling edge at tt until the third falling edge.

3. Output buffers (`plan:macro:output_buffers`). Stage 4 makes the complements of S and CO, and a static inv_4 inside the macro drives each S and CO pin from them. The inverter's delay is counted in stage 4. Without it the user's routed output nets float while CLK is high and pick up coupled charge (a 1.8 V step with 40% coupling lifts a held-low S to about 0.7 V).

4. Exhaustive test (`plan:macro:term_list_test`). A pytest case must read the generated cdl/ocpla__cla8.cdl, trace every row's input nets back to the ant_gp_2 bit and rail they come from, evaluate that netlist at the logic level for all 131,072 values of A, B and CI, and compare every carry, sum and CO with model/adder.py. `make check` runs it. The same term list and the same mapping from literal to net write the macro's schematic and its layout, so LVS cannot find an error in either. The test reads the schematic rather than the list so that it catches a wrong mapping as well as a wrong list (R15). Both are easy to miss in simulation. If the term G1·P2·…·P7 of C8 is missing, or its G1 literal is wired to bit 2's G_N so that it is always 0, CO is wrong for only about 1 pair in 256, which 200 random pairs miss with a probability of about 46%.

The macro's runs must also fit the CI budget (R14, `plan:macro:ci_budget`). Besides the four full runs of cla8_vectors and cla8_noise, about 17 minutes on two cores, signoff re-simulates the macro in its logic, liberty and arcs checks. At about 2 s of CPU per macro cycle, confirming setup and hold on 17 inputs at both edges and corners could take about 14 minutes and cla8_fmax at three temperatures about 7, which with the full runs is 38 of signoff's 45 minutes before any other check. We will therefore time the first extracted macro through `signoff run --only logic,liberty,arcs` and one cla8_fmax step before any macro bench is written, and cut the budget again from those figures. The macro is extracted with capacitance only, and cla8_fmax bisects the clock from a bracket rather than stepping down.
