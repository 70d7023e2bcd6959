Design review
=============

This table lists the design's review findings and how each one is covered. R1 to R11 are the findings on the first plan, C1 to C4 are cases found by reading the plan again, none of which was simulated, and R12 to R15 came from the second review round, which read the plan with C1 to C4's fixes and worked it by calculation, with the kit's Liberty and one deck of a bare-device ANT stage. F1 was found by characterisation and F2 by the charge-sharing bench of ant_or4_2, R16 to R19 came from the review of F1's fix, the delayed output switch, and R22 from the review of the pair sized by its dip. The fourth round's R20 and R21 are not in the table yet. Where a cell names a test or run that is not built yet, it says planned and gives the row of the pending list that tracks it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1. Internal complements break the latch form
     - With CLK high, A = 0 and B = 1, ant_xor2_2 discharges node A and drives X high. The logic check then raises A, and an inverter inside the cell drops A_N, but node A cannot recharge before CLK falls, so X stays at 1 where 0 is expected (ant_gp_2 fails in the same way with A = B = 0).
     - high
     - No cell complements an input. ant_gp_2 and ant_xor2_2 take A, A_N, B and B_N as pins with ``legal = "(A ^ A_N) & (B ^ B_N)"``, so every move has one falling rail, which signoff keeps out of evaluate. This is in place for ant_gp_2 and ant_xor2_2 in signoff/ocpla.toml.
     - ``signoff run signoff/ocpla.toml --only logic`` passes on ant_gp_2 and ant_xor2_2 at both corners against their Verilog models and the latch functions of lib/, with the configured ``legal`` and ``precharge`` (run of 2026-12-19 with the characterised Liberty).
   * - R2. The macro model has one storage stage too few
     - After 0 + 0 with CI = 0, the pair 0 + 255 with CI = 1 gives CO = 1 at the transistors from the third falling edge. A model of a high-open latch and a low-open latch shows it after the second falling edge, and one of two rising-edge registers after the third rising edge, so neither matches the transistors.
     - high
     - The macro's Liberty and Verilog use two rising-edge registers followed by a latch open while CLK is low, and the macro's signoff configuration gives its own vectors, in which operands move only while CLK is low. Not built yet.
     - Planned. signoff's logic check on ocpla__cla8 (pending row ``plan:macro:cla8``) and the cla8_vectors bench (pending row ``plan:bench:cla8_vectors``).
   * - R3. The carry-in never reaches the sum of bit 0
     - 0 + 0 with CI = 1 must give S = 00000001, but the first plan delayed only P_N through stages 2 and 3, so S0 saw no carry-in or the carry-in of the next pair. The paper's two vectors have CI = 0 and LVS compares one term list with itself, so neither shows the fault.
     - medium
     - !C0 passes through one ant_or1_2 in stage 2 and one in stage 3, and is inverted into the ant_xor2_2 of bit 0. Not built yet.
     - Planned. The directed cases 0 + 0 + 1, 11111111 + 0 + 1 and alternating CI at the head of tests/cases/cla8_vectors.txt, run by cla8_vectors (pending row ``plan:bench:cla8_vectors``).
   * - R4. Constraint arcs on the wrong clock edge
     - On ant_ao21_2, G rising after CLK rises is still followed and is stored when CLK falls, so a setup_rising table for rising data fails signoff's arcs check. A falling input is lost at the rising edge, so hold_falling is wrong for falling data as well.
     - medium
     - Rising data gets setup_falling and hold_falling, and falling data gets setup_rising and hold_rising. char/ times a move about the rising edge when any pin falls and about the falling edge when single-rail data rise. On ant_gp_2 and ant_xor2_2 every rail move has a falling rail, so each rail gets setup_rising and hold_rising for both edges.
     - ``signoff run signoff/ocpla.toml --only arcs`` (run of 2026-12-19): every setup and hold item of ant_ao21_2 passes at both corners, setup_falling and hold_falling of G, P and C included. Since N5 (F1), every setup item of ant_gp_2 passes too (run of 2026-12-20 on commit 60f79ae). The hold items of ant_gp_2 and ant_xor2_2 fail on the rail pairs (pending rows ``ocpla:arcs:ocpla__ant_gp_2/*/hold/*`` and ``ocpla:arcs:ocpla__ant_xor2_2/*/hold/*``), with no edge complaint.
   * - R5. Precharge fights N3
     - After a passing evaluate K is high, and an N3 returned to VGND keeps node A low while P1 tries to precharge it. With P1 = 1 um and N3 = 0.42 um, A is still at 0.49 V after 1.8 ns of precharge at tt and the output stays at 1, and the P1/N3 ratio needed grows from 2.5 at ss 100 C to 4.0 at ss -40 C.
     - high
     - N3 returns to F, above the foot, so it has no path to ground while CLK is low. This is in place in the CDL schematics of ant_gp_2, ant_ao21_2 and ant_xor2_2, and signoff's lvs check matches their layouts to them.
     - benches/ant_gp_2_fmax.sp, benches/ant_ao21_2_fmax.sp and benches/ant_xor2_2_fmax.sp, whose walk follows every passing evaluate with one that does not pass, judged by the locked fmax rows at tt and at ss at 100 C and -40 C. In the clean-clone CI of commit 08e7af0 every cell met its floor, and at ss each ran faster cold than hot (ant_ao21_2 1063.34 against 1011.85 MHz), so precharge recovery did not set fmax. ant_or4_2's bench is planned (pending row ``plan:bench:ant_or4_2_fmax``).
   * - R6. The macro benches exceed the CI budget
     - A 1,171-device stand-in of the macro took 2.2 s of CPU per cycle and 49 s to read, so one 202-vector run costs about 8.4 minutes. The 17 full runs of the first plan came to about 71 minutes on two cores.
     - high
     - cla8_fmax searches in one ngspice session over 16 directed pairs, the comparison reads the macro's figures from its own benches, the macro decks use KLU, and the budget allows four full runs at about 17 minutes. Not built yet.
     - Planned. CI printing wall and CPU time for each stage, and ``taskset -c 0,1 make check`` before the macro lands (pending row ``plan:macro:ci_budget``).
   * - R7. Characterising the macro's constraints is too slow
     - Bisecting setup and hold for both data edges on 17 pins takes 680 trials of about 6.6 s, close to 75 minutes per corner. Every new ngspice process also spends 49 s reading the macro.
     - high
     - Each search runs in one ngspice session, and the macro's constraints are characterised on its extracted stage-1 slice and then checked on the whole macro by signoff's arcs check. In place in char/ for the cells; the macro is not built yet.
     - tests/char.test counts the sessions planned for each cell and corner (inv_4 2, clkbuf_8 2, ant_gp_2 11, ant_ao21_2 20, ant_xor2_2 11, tap none) and checks that run_jobs starts ngspice once for each. ``make check`` prints the characterisation stage time. Planned: the macro's budget (pending row ``plan:macro:ci_budget``).
   * - R8. Clock phases from an inverting leg overlap
     - A held-high output whose N-block does not pass falls 35 to 51 ps after CLK rises at tt. One inverting leg drives about 61 stages (about 280 fF), and even with 60 ps slews the two phases overlap by about 85 ps, which leaves the boundary from stage 3 to stage 4 about 35 to 60 ps short.
     - high
     - Two cross-coupled nor2_2 make non-overlapping phases, each driving its own clkbuf_8 tree sized for at most 60 ps of slew. The dead time exceeds skew plus slew at every stage and is taken out of each half-cycle, which leaves about 380 ps at 1 GHz. Not built yet.
     - Planned. The cla8_overlap row (20% crossings, at least 0 ps), printed by cla8_vectors (pending row ``plan:bench:cla8_vectors``), and a planted fault that removes the dead time and must fail that row (pending row ``plan:fault:cla8_no_dead_time``). The routed block of block/ still makes ph2 with one inv_4 on ph1, so its phases overlap by that inverter's delay. Its Icarus run and OpenSTA report do not model the overlap. The extracted block's transistor-level bench (row slice2_vectors) prints it as overlap_ps: 120.3 ps at tt and 174.7 ps at ss, with no wrong sum at the rated clocks (`make signoff` of 2026-12-21 on the slice2 files of commit 75226c4).
   * - R9. The peer is driven faster than it settles
     - The unregistered kit adder settles in about 1.2 ns at tt and 2.5 ns at ss, but the first plan changed vectors every 1.0 ns and 2.0 ns, so its delay could not be measured and its energy mixed neighbouring vectors. Its 340 um2 without registers was also set against a macro that contains its pipeline.
     - medium
     - The peer is a registered adder (about 860 um2 of cells) timed at its own fmax. Delay and energy runs hold each vector for at least twice its settling time, and throughput and latency are reported apart. Not built yet.
     - Planned. The peer bench, which prints its smallest settling margin for each vector and fails if one is negative (pending row ``plan:bench:peer_adder``).
   * - R10. The 100 ns hold fails at the fast hot corner
     - With a 1 um P2 and 13 fF on the output, a held-low output drifts 2.5% in 100 ns at ss_100C_1v60. At ff, 100 C and 1.95 V it drifts 23% (0.45 V) and passes 10% after 30 ns.
     - medium
     - None in this release, because the specification names only tt and ss. The datasheets will state the fast-corner limit, and a later issue adds ff_100C_1v95 with its own stated low phase and keepers where needed.
     - Not covered. It stays on the pending list as a stated caveat (row ``plan:caveat:R10_fast_corner_hold``). The CELL_hold benches, which are planned, bind at tt and ss only.
   * - R11. A stopped clock leaves half the pipeline floating
     - With CLK held high, stages 2 and 4 hold, so S, CO and every !T float, and at ss 100 C a held 0 reaches 10% of the supply after 1.2 us. A detector that gates a slice for 6,200 repeated pairs at 500 MHz therefore gets a wrong S bit, and CLK held low fails the same way in stages 1 and 3.
     - medium
     - The macro states a minimum clock of 5 MHz at 50% duty, from the 100 ns phase limits. The detector of the next release adds keepers or a refresh within that limit.
     - Planned. The CELL_hold benches of the four dynamic cells (pending rows ``plan:bench:ant_gp_2_hold``, ``plan:bench:ant_ao21_2_hold``, ``plan:bench:ant_xor2_2_hold`` and ``plan:bench:ant_or4_2_hold``). With the detector release, a bench that stops CLK high for 20 us and then low for 20 us at ss_100C_1v60 (pending row ``plan:bench:cla8_stopped_clock``).
   * - C1. Operands change during the high phase
     - A user's rising-edge register can move an operand while CLK is still high. At tt and 250 MHz, A0 falling from 1 to 0 at 900 ps into the high phase with B0 = 0 raises A_N, so the P_N stage of bit 0 (N-block A_N & B_N) passes, P_N(0) goes high and the sum is wrong, while the Verilog model (which took A0 at the rising edge) shows the right sum and STA passes by checking a falling-edge hold against the previous fall.
     - high
     - Not built yet. Rule 1 of doc/macro.md puts operand latches in the macro that are transparent only while its internal phase 1 is low, and states setup and hold about the rising edge of CLK only, measured at the macro's pins.
     - The mechanism shows on ant_gp_2 alone. tests/cases/review_c1_ant_gp_2.sp (``make review``, tt, run of 2026-12-19) takes A = 1, B = 0 at the rising edge, then moves A to 0 and A_N to 1 0.9 ns into the 2 ns high phase, and P_N ends the phase at 1.80 V where 0 V is right. Planned: a macro bench that moves the operands during the high phase (pending row ``plan:macro:operand_latches``).
   * - C2. The sum reaches the user's register late
     - Phase 2 rises a clock-tree delay D plus about 120 ps of dead time after the CLK pin falls, so the 380 ps of stage 4 end 500 ps + D after the second falling edge. At 1 GHz a register at the next rising edge, 500 ps after that falling edge, samples before S and CO have settled.
     - high
     - Not built yet. Rule 2 of doc/macro.md has the macro benches sample S and CO one register setup before the third rising edge at the CLK pin, and budgets stage 4 as the half period less the clock delay, the dead time and that setup.
     - Planned. cla8_vectors, cla8_noise and cla8_fmax sampling at that time (pending row ``plan:macro:sample_time``).
   * - C3. The output nets float for half of every cycle
     - S and CO come straight from ANT stages that float while CLK is high, so the user's routed output nets float for half of every cycle and pick up charge from their neighbours. A 1.8 V step with 40% coupling lifts a held-low S to about 0.7 V.
     - high
     - Not built yet. Rule 3 of doc/macro.md drives every S and CO pin through a static inv_4 inside the macro from stage 4's complements, and counts its delay in stage 4.
     - The floating hold shows on ant_gp_2 alone. tests/cases/review_c3_ant_gp_2.sp (``make review``, tt, run of 2026-12-19) holds P_N low with 10 fF of load, steps a neighbour by 1.8 V through 6.7 fF, and P_N sits at 0.58 V 17 ns later, a step of 0.64 V from its held -0.06 V. The capacitive divider gives a step of 1.8 V x 6.7 / (6.7 + 10 + 2.7) fF = 0.62 V, where 2.7 fF is the extracted wiring on P_N (0.69 fF) plus the drain junctions and gate overlaps of P2 and N4, taken at about 0.7 fF and 0.3 fF each. The macro's fix has no test named yet, and the case stays on the pending list under ``plan:macro:output_buffers``.
   * - C4. An error in the term list escapes LVS and the vectors
     - One term list writes both the schematic and the layout of the macro, so LVS cannot find an error in it, and the planned vectors can miss one. Without the term G1·P2·…·P7 of C8, CO is wrong only for A1 = B1 = 1 with A and B differing in bits 2 to 7, about 1 pair in 256, so 200 random pairs miss it with a probability of about 46%.
     - medium
     - Not built yet. Rule 4 of doc/macro.md adds a unit test that evaluates the generated term list for all 131,072 values of A, B and CI and compares every carry with model/adder.py.
     - Planned. That unit test (pending row ``plan:macro:term_list_test``).
   * - R12. Stage 4 misses the user's register at the rated clock
     - At tt and 1 GHz, the generator and a phase tree loaded by about 60 stages bring phase 1 down about 190 ps after the second falling edge at the pin, and 120 ps of dead time puts phase 2 up at stage 4 at 310 ps. A 79 ps evaluate and a 29 ps inverter put S0 at 418 ps, but the third rising edge comes at 500 ps and a dfxtp_1 needs 114 ps of setup, so it samples at 386 ps. cla8_vectors then counts wrong sums and its locked row fails.
     - high
     - Stage 4 gets its own clock, a one-buffer branch from the CLK pin of about 60 ps that drives only its nine ANT stages, with no dead time against stage 3. This replaces the stage-4 budget of C2. Stage 3's evaluate is budgeted to end before that clock rises, and the overlap figure names the clock pairs that must not overlap, among them the stage-4 clock falling before phase 1 rises at stage 3. Not built yet.
     - Planned. cla8_vectors at both corners and cla8_noise, whose run is centred on the trough of the supply sine, judged by their locked error rows and printing sample_margin_ps (pending rows ``ocpla:spec:cla8_vectors``, ``ocpla:spec:cla8_noise``, ``plan:bench:cla8_vectors``, ``plan:bench:cla8_noise`` and ``plan:macro:sample_time``), and the cla8_overlap row (pending row ``ocpla:spec:cla8_overlap``). The branch itself is tracked by pending row ``plan:macro:stage4_clock``.
   * - R13. The operand latches close after a kit register's clock-to-Q
     - At tt a latch gated by phase 1 closes about 315 ps after CLK rises, counting the generator, the tree and the dead time, but a dfxtp_1 on the same clock can move an operand from 265 ps. The bit of pair k+1 then enters the latch of pair k, or Q glitches while stage 1 evaluates.
     - medium
     - The latches are gated by GATE_N, the OR of a one-buffer copy of CLK and phase 1 (a nor2_2 and an inverter), in place of phase 1 alone as in C1. They close about 50 ps after CLK rises at the pin and open again only after phase 1 has fallen and stage 1 has stopped evaluating. Not built yet.
     - Planned. cla8_vectors, cla8_noise and cla8_fmax move the operands at the smallest clock-to-Q of dfxtp_1 after every rising edge and print hold_margin_ps, and their locked rows fail on any wrong sum (pending rows ``plan:bench:cla8_vectors``, ``plan:bench:cla8_noise`` and ``plan:bench:cla8_fmax``, and spec rows ``ocpla:spec:cla8_vectors``, ``ocpla:spec:cla8_noise``, ``ocpla:spec:cla8_fmax_tt`` and ``ocpla:spec:cla8_fmax_ss``), and cla8_overlap checks GATE_N rising before phase 1 rises at stage 1 (pending row ``ocpla:spec:cla8_overlap``). The gate itself is tracked by pending row ``plan:macro:latch_gate``.
   * - R14. signoff's own macro re-simulation is missing from the CI budget
     - At about 2 s of CPU per macro cycle, signoff's own re-simulation of the macro, which confirms setup and hold of 17 inputs at both edges and both corners, takes about 14 minutes on two cores, and cla8_fmax at three temperatures about 7. With the 17 minutes of vector and noise runs this came to 38 minutes against the 35 then allowed for signoff, before any other check.
     - medium
     - The first extracted macro is timed through ``signoff run --only logic,liberty,arcs`` and one cla8_fmax step before any macro bench is written, and the budget is cut again from those figures. The macro is extracted with capacitance only, and cla8_fmax bisects from a bracket. The plan now gives signoff 45 of the 90 minutes. Not built yet.
     - Planned. The wall and CPU time that every CI run prints for each stage, and the macro's CI budget until it is measured (pending row ``plan:macro:ci_budget``).
   * - R15. The exhaustive test reads the term list, not the netlist written from it
     - The schematic and the layout share one mapping from literal to net. If it wires the G1 literal of C8's term G1·P2·…·P7 to bit 2's G_N, that term is always 0 and CO is wrong for 1 pair in 256. LVS passes because both views agree, a test of the term list passes, and 200 random pairs miss the fault with a probability of about 46%.
     - low
     - The test of C4 reads the generated cdl/ocpla__cla8.cdl instead of the term list. It traces each row's input nets back to the ant_gp_2 bit and rail they come from, evaluates that netlist at the logic level for all 131,072 values of A, B and CI, and compares every carry, sum and CO with model/adder.py. Not built yet.
     - Planned. That pytest case, run by ``make check`` (pending row ``plan:macro:term_list_test``).
   * - F1. A held-high ANT output dips at the start of evaluate
     - Found while characterising ant_gp_2. When an output was high and its stage passes again, CLK turns N4 on while N2 still holds K low, so the output shares its charge with K and is pulled down until node A falls and P2 turns on. With 0.5 fF of load G_N reached about 0 V at both corners, and with 12 fF it dipped 43% of the supply at tt. This is the mechanism of the paper's case 2 (Section 2.1), which relies on it to turn N3 on. signoff's arcs check failed every setup and hold item of ant_gp_2 and its ss pulse item on it, since a standing output moved by more than half its swing.
     - high
     - N5, gated by CLKD, in series with N4 (X to J through N4 on CLK, J to K through N5 on CLKD), where CLKD is CLK through a pair of inverters inside the cell (one pair in ant_gp_2, shared by both stages). The pull-down opens only once a passing N-block has turned N2 off. N4 stays on CLK and cuts the output off as soon as CLK falls. Drawn in every ANT cell by ``ocpla::ant_fixed`` and ``ocpla::delay_pair``, and in their CDL. The cost is a slower fall: CLK to X at 53 ps and 12.2 fF went from 56.4 ps to 249.7 ps at tt and from 81.5 ps to 381.8 ps at ss on ant_ao21_2 as first drawn (lib/, characterisation run for commit 60f79ae), and the rise from 150.4 to 178.4 ps at tt. With the pair sized by its dip and the output devices widened (R16, R18, R22) the fall is 173.1 ps at tt and 268.9 ps at ss, and the rise 164.0 ps at tt (characterisation run for commit 21bc825).
     - The dip rows ant_gp_2_dip, ant_ao21_2_dip and ant_xor2_2_dip (benches/ant_CELL_dip.sp, every ordered pair of input states at 0.5 fF) passed at 2.28%, 2.31% and 2.30% of the supply at tt and 2.82%, 2.86% and 2.83% at ss with a 53 ps CLK edge on commit 60f79ae, against about 102% before N5. With the 10 ps edge of dip_clk_slew_ps and the resized cells they pass at 6.17%, 7.17% and 7.10% at tt and 6.89%, 7.90% and 7.80% at ss (``make signoff`` on the cells of commit 21bc825). benches/ant_stage.sp (``make stage``) keeps the paper's stage beside ours. ``signoff run --only arcs`` passes every setup item and the ss pulse item of ant_gp_2 (both from ``signoff run signoff/ocpla.toml`` of 2026-12-20 on commit 60f79ae). tests/dip_check.tcl compares the ant_ao21_2 bench with a plain deck.
   * - F2. A held-low ANT output rises at the start of evaluate
     - Found by ant_or4_2_share. When an output was low and its stage does not pass again, the rising CLK edge lifts it until CLKD turns N5 on and N2 pulls it back through K. In the bench's quiet cycle, with no input moving, X rose 3.54% of the supply at tt and 3.34% at ss with 10 fF (`make signoff` of 2026-12-21). A plain deck of that cycle on the extracted ant_or4_2 with 0.5 fF took X from -0.41 V to +0.28 V at tt (15.5% of the supply), peaking 7 ps before CLKD reached half the supply, and to +0.19 V at ss (12.1%).
     - medium
     - None yet. The dip rows bound the held-high case only, and no row bounds this one. A rise on a held-low output is a false edge for anything that reads it while its stage evaluates, which rule 2 keeps out of the next ANT stage's evaluate but not out of a static reader.
     - Printed by ant_or4_2_share (its quiet cycle) on every signoff run. The other ANT cells were not measured. Caveat row ``plan:caveat:held_low_rise`` of the pending list.
   * - F3. ANT models follow a falling input while CLK is high
     - G of ant_ao21_2 falls mid-evaluate. The cell keeps X high, the model dropped it.
     - low
     - Outputs take the function as CLK rises, then only rise.
     - ``make follow-check``, four cells.
   * - F4. lib/ gives CLK a passing cycle's energy
     - Plain decks outside the repository, tt, 1 GHz: ant_ao21_2 idle 24 fJ against 82 fJ passing, ant_gp_2 156 fJ with both stages passing.
     - low
     - Stated in the README.
     - None.
   * - R16. The delay pair tracks the N-block poorly at the fast corner
     - A nine-input row with one input passing and a minimum delay pair at 0.5 fF: the held-high output falls to 83% of the supply at ss, 75% at tt and 52% at ff_100C_1v95, where CLKD reaches mid-supply 31 ps after CLK while node A is still at 1.2 V.
     - high
     - Each cell's pair is sized at both fast corners by the dip it leaves (R22): benches/ant_switch_sizing.sp (``make sizing``) sweeps the length of the pair's first nfet on each cell's slowest passing N-block (two devices in series), and the drawn length is the shortest whose held-high dip stays within 10% at ff_100C_1v95 and ff_n40C_1v95 in all of 40 mismatch samples. Only that nfet is long; the first pfet and the second inverter are 0.42/0.15 um, so that CLKD rises sharply and falls soon after CLK. The drawn lengths are 0.26 um in ant_ao21_2, 0.24 um in ant_xor2_2 and 0.15 um in ant_gp_2, whose CLKD carries two N5 gates. The earlier rule (node A below 0.4 V 10 ps before CLKD at ff hot, with both pair devices that set the delay 0.30 um long) is gone, since it cost more fall time than it bought. The deck takes the CLKB and CLKD wiring from the extracted cells.
     - The sizing deck at ff_100C_1v95, ff_n40C_1v95, tt and ss (drawn rows of ``make sizing`` on commit 21bc825: worst of 40 samples 8.82%, 9.60% and 5.64% at ff_100C_1v95 and 6.91%, 6.91% and 5.69% at ff_n40C_1v95 for ant_ao21_2, ant_xor2_2 and ant_gp_2), and the CELL_dip rows at tt and ss with a 10 ps CLK edge. Planned: the fast-corner figure on each datasheet (pending rows ``plan:view:datasheets`` and ``plan:caveat:R16_fast_corner_dip``).
   * - R17. The rail-pair stand-in bench fails on a correct cell
     - ant_xor2_2 moving from A = 1, B = 0 to A = 1, B = 1 a tenth of the high phase before CLK falls turns a passing N-block off, so by rule 1 X stays high and a bench that demands a change fails. A bench that only passes at one point also gives no hold figure.
     - medium
     - benches/ant_gp_2_pair_hold.sp and benches/ant_xor2_2_pair_hold.sp (written by benches/pair_hold_deck.tcl) bisect the time of each of the 12 pair moves about the CLK fall, and hold_ps is the latest over all moves. The same session moves every pair in the middle of the high phase, more than twice the largest setup_falling of ant_ao21_2 before the fall. benches/pair_hold.tcl fails the bench if a move that makes an N-block pass moves the output by less than 90% of the supply (follows_pct), or one that stops a passing N-block moves it by more than 10% (stops_pct).
     - Fixed. Rows ant_gp_2_pair_hold and ant_xor2_2_pair_hold pass at both corners (``signoff run signoff/ocpla.toml``, 2026-12-20, commit 4d84a1f): hold_ps 0, every move holding from 35 to 69 ps before the fall, follows_pct 97.78 to 101.49, stops_pct 2.36 to 2.85. ``make pair-hold-check`` compares the bench with plain decks.
   * - R18. The three-device pull-down costs more as the load grows
     - With 1 um devices the fall into 50 fF becomes 259 ps against 147 ps at tt and 415 ps against 223 ps at ss. In the macro, P_N(3) and P_N(4) each feed about 20 rows (about 50 fF with wiring), so at ss and 500 MHz with 200 ps of dead time N4 cuts a falling output off at 10% to 18% of the supply.
     - medium
     - The library cells' N4, N5, N2 and P2 are sized into 12 fF at tt by the second sweep of benches/ant_switch_sizing.sp, which takes the widths with the least larger of rise and fall that fit the cell's present width in sites (N4, N5 and N2 up to 1.35 um, P2 up to 1.8 um). It chose N4, N5 and N2 at 1.35 um in every cell, and P2 at 1.0 um in ant_ao21_2 and ant_xor2_2 and 1.2 um in ant_gp_2. With the sharper CLKD of the resized pair, a wider N5 no longer costs fall time at 12 fF. The deck prints the 50 fF figures beside each row for the macro, whose heavily loaded nets get wider devices or a buffer. Not built yet for the macro.
     - The sizing deck's width rows at 12 fF and 50 fF (``make sizing`` on commit 21bc825, ant_ao21_2 at tt: 158.5 ps rise and 162.4 ps fall into 12 fF, 279.3 ps and 264.9 ps into 50 fF, against 155.8, 171.5, 283.9 and 312.1 ps with 1.0 um devices; the paper's stage falls in 45.5 ps into 12 fF in ``make stage``). Planned: the macro's fmax rows and the overlap figure (pending rows ``plan:macro:cla8`` and ``plan:bench:cla8_fmax``).
   * - R19. Fixed node names collide in cells with two stages or a pin named A
     - ant_gp_2 has two stages, so A, F, K and J would each occur twice in one subcircuit, and ant_gp_2, ant_xor2_2 and ant_or4_2 have an input pin named A.
     - low
     - Node names are fixed inside each stage's subcircuit. ant_gp_2 keeps its stages in ocpla__ant_gp_2_xnor (instance XP) and ocpla__ant_gp_2_nand (XG), ant_xor2_2 in ocpla__ant_xor2_2_stage (XS), each with J and a CLKD port, and the delay pair sits at the cell's top level. ant_ao21_2 has no pin named A and stays flat. The node-A fault names its stage: ant_gp_2_pn_cut_p2_gate cuts node A of stage P_N (XP) from P2's gate.
     - signoff's lvs check of every ANT cell (run of 2026-12-20 on commit 60f79ae), and its faults check, in which ant_gp_2_pn_cut_p2_gate fails lvs.
   * - R22. The pair was sized at a gentle clock edge, without mismatch
     - ant_ao21_2's stage with 0.5 fF at ff_100C_1v95: a 0.25 um pair dips 1.6% with a 53 ps CLK edge but 5.1% with 15 ps, and 0.22 um dips 7.8%. Over 40 local-mismatch samples at 0.24 um, 13 exceed 3% and the worst reaches 4.5%. With 4 um output devices a 0.25 um pair dips 11.7% at 53 ps and 14.9% at 15 ps.
     - medium
     - The sizing deck runs its dips with a 10 ps CLK edge (20% to 80%, the smallest slew of the Liberty tables) and draws 40 local-mismatch samples with the seeds 1 to 40, the same samples at every length. The drawn pair is the shortest whose worst sample stays within 10% at both fast corners, at the cell's drawn output widths. The dip benches take their CLK edge from the locked corner parameter dip_clk_slew_ps (10 ps). benches/sizing.tcl fails ``make sizing`` when a drawn size is not the rule's.
     - ``make sizing`` (the figures of R16; ant_xor2_2's 9.60% is the closest to the limit), the CELL_dip rows at tt and ss with the 10 ps edge, and ``make dip-check``, whose plain deck uses the same edge. The deck steps at 2 ps at most, since at 10 ps it read these dips up to 2 points shallow. Mismatch is drawn in the schematic deck only, and the extracted cells' nominal dips at the fast corners were 0.1 to 0.2 points above the deck's in a probe outside the repository. Planned: the edge and the worst sample on each datasheet (pending row ``plan:view:datasheets``).
