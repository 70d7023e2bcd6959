# ocpla

ocpla is a small SKY130 cell library of all-N-transistor (ANT) dynamic cells and the static cells around them, and, when it is complete, an 8-bit pipelined carry-lookahead adder macro tiled from those cells. It is meant for designers whose adder synthesised from sky130_fd_sc_hd is too slow. The adder follows "Power-Aware Design of An 8-Bit Pipelining ANT-Based CLA Using Data Transition Detection" (Section 2), re-sized for sky130A at 1.8 V.

Every cell is drawn by a Magic Tcl script on one template of 5.44 um rows (`ocpla_site`, 0.46 um by 5.44 um), with met1 rails 0.96 um wide on the top and bottom edges, nwell over the top half and pins on li1 at site-grid x. N devices are sky130_fd_pr__nfet_01v8_lvt and P devices sky130_fd_pr__pfet_01v8. Taps are separate cells, placed at most 28 um apart.

## Cells

| Cell | Function | Pins | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- |
| ocpla__tap | nwell to VPWR, substrate to VGND | VPWR, VGND | 0.92 x 5.44 | 5.00 |
| ocpla__inv_4 | Y = !A | A, Y, VPWR, VGND, VPB, VNB | 1.84 x 5.44 | 10.01 |
| ocpla__clkbuf_8 | X = A, balanced rise and fall | A, X, VPWR, VGND, VPB, VNB | 4.14 x 5.44 | 22.52 |
| ocpla__fill_1, ocpla__fill_4 | fill, one and four sites | VPWR, VGND, VPB, VNB | 0.46 and 1.84 x 5.44 | 2.50, 10.01 |
| ocpla__ant_gp_2 | P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high | A, A_N, B, B_N, CLK, P_N, G_N, VPWR, VGND, VPB, VNB | 14.72 x 5.44 | 80.08 |
| ocpla__ant_ao21_2 | X = G \| (P & C), evaluated while CLK is high | G, P, C, CLK, X, VPWR, VGND, VPB, VNB | 8.28 x 5.44 | 45.04 |
| ocpla__ant_xor2_2 | X = A ^ B, evaluated while CLK is high | A, A_N, B, B_N, CLK, X, VPWR, VGND, VPB, VNB | 8.74 x 5.44 | 47.55 |

Areas are the lvs figures of `signoff run signoff/ocpla.toml` (run of 2026-12-20 on commit 60f79ae). clkbuf_8 is one input finger (0.55 um N, 2.1 um P) driving four output fingers (0.6 um N, 2.1 um P each), sized with benches/clkbuf_8_sizing.sp so that rise and fall match into 50 fF (schematic, tt: 124.9 / 125.8 ps, slews 58.2 / 57.2 ps). The fills carry only rails, wells, implants and the cell boundary (LEF class CORE SPACER); fill_1's nwell reaches 0.19 um past both sides, as the kit's does, to keep its 0.84 um width. The tap has no logic, so signoff runs benches/tap.sp in place of the logic check: it prints the current between the rails (at most 1 pA) and the capacitance the tap adds to them (at least 0.1 fF; 0.61 fF). The ANT cells are built from one stage, drawn by the same procedure in every cell (ant_gp_2 has two). Each output follows its N-block while CLK is high and holds while CLK is low, so it is a latch open on CLK high. The stage pulls its output down through N4 on CLK and N5 on CLKD, a copy of CLK delayed by two inverters inside the cell (one pair in ant_gp_2, shared by both stages), so that a held-high output is not pulled down before a passing N-block has turned N2 off. With 0.5 fF on the output a held-high output dips by 2.3% of the supply at tt and 2.9% at ss (see below). ant_ao21_2 takes single-rail inputs: one may rise while CLK is high and X follows it, but a falling input must settle before CLK rises. ant_gp_2 and ant_xor2_2 take both rails of each input (A and A_N, B and B_N), which must be complementary and change only while CLK is low. The rest of the plan (more cells, benches and the macro) is listed in signoff/pending.

## Characterisation

char/ is a Tcl characteriser. It writes ngspice decks on the netlists of `signoff extract` (build/extracted) and runs them, one session per folder under build/char, one thread each, with as many sessions at once as `nproc` gives. It writes build/lib/ocpla__tt_025C_1v80.lib and build/lib/ocpla__ss_100C_1v60.lib, which `make lib-update` copies to lib/. char/specify.tcl then writes the specify blocks of verilog/ from the tt Liberty.

| Corner | Process | Supply | Temperature |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Delay and power tables are 7 by 7 over input slew (20% to 80%, a straight ramp) and output load, with 50% delay thresholds, on the kit's grids (inv_4's for inv_4, clkbuf_8's for clkbuf_8, ha_2's loads for ANT cells). inv_4 and clkbuf_8 have one table session per input and the leakage of every input state. An ANT cell is a latch open while CLK is high (`latch` with `enable : "CLK"`, one per output). Its CLK-to-output tables come from one session that runs a fixed sequence of input states at every table point, each evaluate starting from the other rail, and each point takes the slowest state. A single-rail input also gets a rise-only arc to the output (combinational, positive_unate) from one session per side state in which it moves the output, taking the slowest.

Setup and hold are searched at three CLK slews, with the data at the same slew and 0.5 fF on the outputs (the lightest load, where an output follows its data soonest). A move with a falling pin, which is every move of a rail pair, is timed about the rising CLK edge (setup_rising, hold_rising). A rising single-rail input is followed while CLK is high and is timed about the falling edge (setup_falling, hold_falling). Each search runs in one session and bisects 8 times after checking its upper bound. The shortest high CLK pulse is searched the same way.

An output's internal energy is that of the evaluate phase in which it switches, less the CV2 of its load. The precharge that follows is in the CLK pin's own energy, which every cycle spends.

The decks include the MOSFET files of libs.tech/combined (parameters_fet_CORNER, parameters_res_nom, parameters_cap_nom, models_global, models_fet) rather than sky130.lib.spice, which takes about 7 s to read its other device families. A probe outside the repository gave the same CLK-to-P_N delay of ant_gp_2 at ss with both (2026-12-19), and the decks of `make char-check` read the full library.

Known limits of the Liberty, each listed in signoff/pending or doc/design_review.rst:

- The Liberty times each rail about the rising edge, as signoff requires, and cannot carry the rule that a rail pair moves only while CLK is low (see Rail pairs below). signoff's arcs check fails every hold item of ant_gp_2 and ant_xor2_2, and these items are 'tool:' rows of signoff/pending.
- An ANT output falls only once CLKD has risen and then through three devices in series (N4, N5 and N2), so its fall from CLK is slower than its rise (249.7 against 178.4 ps for ant_ao21_2 at tt, 53 ps and 12.2 fF). N4, N5 and N2 are 1.0 um wide. The rise is also about 28 ps slower than the paper's stage, since K helps pull the output up only after CLKD has risen.
- The low CLK pulse (precharge) is not characterised.

Figures at tt from lib/ocpla__tt_025C_1v80.lib (ANT cells from the characterisation run of 2026-12-20 for commit 60f79ae; inv_4 and clkbuf_8 from earlier runs, whose tables that run left unchanged), at 53 ps input slew, beside the kit's tt Liberty at the same slew. clkbuf_8 and the kit's clkbuf_8 share one load grid, so their rows are table points. Energy is the internal energy of a rising plus a falling output. The ANT cells also spend their clock energy in every cycle (ant_gp_2 86 fJ, ant_ao21_2 83 fJ, ant_xor2_2 83 fJ). The kit's a21o_2 and xor2_2 tables are interpolated to 12.2 fF along their own load grids.

| Cell | Area (um2) | Load | Delay rise / fall (ps) | Input capacitance (fF) | Energy (fJ) |
| --- | --- | --- | --- | --- | --- |
| ocpla__inv_4, A to Y | 10.01 | 16.8 fF | 58.8 / 32.6 | A 8.87 | 21.1 |
| sky130_fd_sc_hd__inv_4, A to Y | 6.26 | 16.8 fF | 68.9 / 42.3 | A 9.00 | 17.5 |
| ocpla__clkbuf_8, A to X | 22.52 | 21.3 fF | 121.8 / 117.3 (slews 41.7 / 38.4) | A 3.73 | 89.9 |
| sky130_fd_sc_hd__clkbuf_8, A to X | 13.76 | 21.3 fF | 137.0 / 151.3 (slews 54.9 / 42.6) | A 3.92 | 88.8 |
| ocpla__clkbuf_8, A to X | | 74.5 fF | 162.4 / 162.4 (slews 87.5 / 86.8) | | 93.3 |
| sky130_fd_sc_hd__clkbuf_8, A to X | | 74.5 fF | 202.2 / 197.7 (slews 138.7 / 90.0) | | 93.7 |
| ocpla__ant_gp_2, CLK to P_N | 80.08 | 12.2 fF | 179.5 / 224.0 | CLK 12.08, A 1.41, A_N 4.24, B 1.83, B_N 5.16 | 62.0 |
| ocpla__ant_gp_2, CLK to G_N | | 12.2 fF | 156.9 / 224.2 | | 50.2 |
| sky130_fd_sc_hd__ha_2, A to SUM | 15.01 | 12.2 fF | 193.5 / 308.1 | A 3.48, B 3.28 | 32.4 |
| sky130_fd_sc_hd__ha_2, A to COUT | | 12.2 fF | 197.6 / 206.5 | | 32.4 |
| ocpla__ant_ao21_2, CLK to X | 45.04 | 12.2 fF | 178.4 / 249.7 | CLK 7.34, G 1.55, P 1.56, C 1.62 | 42.9 |
| ocpla__ant_ao21_2, G to X (CLK high) | | 12.2 fF | 139.9 / none | | 32.0 (rise only) |
| sky130_fd_sc_hd__a21o_2, A1 to X | 8.76 | 12.2 fF | 145.1 / 215.8 | A1 2.36, A2 2.31, B1 2.38 | 34.5 |
| ocpla__ant_xor2_2, CLK to X | 47.55 | 12.2 fF | 178.7 / 249.7 | CLK 7.34, A 1.13, A_N 1.15, B 1.76, B_N 1.78 | 43.0 |
| sky130_fd_sc_hd__xor2_2, A to X | 16.27 | 12.2 fF | 213.4 / 87.4 | A 8.98, B 8.17 | 31.2 |

The ANT cells' delays run from CLK, with their inputs set up while CLK was low, and the kit cells' from the input named.

## Output switch and its dip

In the paper's stage N4 joins the output to K as soon as CLK rises, while N2 still holds K low, so an output that was high and stays high is pulled down until node A falls (finding F1 of doc/design_review.rst). We put N5 in series with N4 (X, N4 on CLK, J, N5 on CLKD, K) and make CLKD from CLK with two inverters inside the cell. The pair is sized in benches/ant_switch_sizing.sp (`make sizing`, schematic devices with the extracted cells' CLKB and CLKD wiring) so that, at the fast corner hot (ff, 1.95 V, 100 C), node A of the slowest passing N-block (two devices in series) is below 0.4 V at least 10 ps before CLKD reaches half the supply. Only the pair's first nfet and second pfet are long. The other two stay short, so that CLKD falls soon after CLK and J keeps its charge while node A precharges.

| Cell | Pair, first nfet and second pfet (W/L, um) | Other two devices (W/L, um) | CLKD lead at ff hot (ps) |
| --- | --- | --- | --- |
| ant_ao21_2, ant_xor2_2 | 0.42 / 0.30 | 0.42 / 0.15 | 17.8 |
| ant_gp_2 (drives two N5) | 0.42 / 0.20 | 0.42 / 0.15 | 10.0 |

The lead is the time from node A passing 0.4 V to CLKD passing half the supply. The sizing deck's held-high dip at 0.5 fF for these rows is 1.3% to 1.6% of the supply at ff_100C_1v95, ff_n40C_1v95, tt and ss (`make sizing`, 2026-12-20, commit 60f79ae). The deck's CLKD is earlier than the extracted cells'. A probe outside the repository on the extracted cells of that commit gave a lead of 26.2 ps (ant_ao21_2) and 16.1 ps (ant_gp_2) at ff hot and a held-high dip below 2% at all four corners.

The dip rows bind at tt and ss with 0.5 fF on the output. Each bench (benches/ant_CELL_dip.sp, written by benches/dip_deck.tcl) walks every ordered pair of input states, one a cycle at the rated clock, and benches/dip.tcl takes the lowest point of every output that stays high over the evaluate, its falling CLK edge included.

| Row | tt_025C_1v80 (%) | ss_100C_1v60 (%) | Limit (%) |
| --- | --- | --- | --- |
| ant_gp_2_dip | 2.28 | 2.82 | 10 |
| ant_ao21_2_dip | 2.31 | 2.86 | 10 |
| ant_xor2_2_dip | 2.30 | 2.83 | 10 |

These are from `signoff run signoff/ocpla.toml` of 2026-12-20 on commit 60f79ae. Before N5 the same benches gave 102.5% at tt and 102.3% to 102.4% at ss (`signoff sim` on the cells of commit b6f4a04, built outside the repository), an output pulled just below ground. `make dip-check` runs the ant_ao21_2 bench and a plain two-cycle deck of C, G, P = 1, 0, 1 on the same extracted netlist and load, and fails if their dips differ by more than 20% (2.296% in both on that commit).

The switch costs fall time. N4, N5 and N2 stay 1.0 um wide, since at 12 fF a wider N5 loads CLKD and gains nothing. The sizing deck's fall of ant_ao21_2 from CLK:

| Stage, N4 N5 N2 width | tt, 12 fF (ps) | tt, 50 fF (ps) | ss, 12 fF (ps) | ss, 50 fF (ps) |
| --- | --- | --- | --- | --- |
| paper's stage, 1.0 um | 56.0 | 155.4 | 80.9 | 233.9 |
| ours, 1.0 um (drawn) | 234.2 | 378.3 | 356.1 | 588.5 |
| ours, 1.5 um | 229.0 | 327.4 | 344.0 | 497.2 |
| ours, 2.0 um | 233.0 | 311.8 | 348.4 | 467.4 |

benches/ant_stage.sp (`make stage`) keeps the paper's stage beside ours on ant_ao21_2's N-block, with schematic devices at the drawn sizes. Supply charge is that of one whole cycle in which the output stays high, and clock charge is what CLK delivers on its rising edge (commit 60f79ae, 2026-12-20):

| Corner | Stage | Passing, load | Dip (%) | Rise (ps) | Fall (ps) | Supply (fC) | Clock (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | paper's | G, 0.5 fF | 99.5 | 90.1 | 19.2 | 39.3 | 7.0 |
| tt | paper's | P and C, 12 fF | 55.1 | 151.1 | 56.0 | 47.8 | 7.0 |
| tt | ours | G, 0.5 fF | 1.7 | 84.3 | 178.8 | 43.4 | 9.7 |
| tt | ours | P and C, 12 fF | 0.8 | 175.0 | 234.2 | 45.5 | 9.7 |
| ss | paper's | G, 0.5 fF | 99.6 | 133.2 | 31.5 | 35.8 | 6.1 |
| ss | paper's | P and C, 12 fF | 56.4 | 229.2 | 80.9 | 43.4 | 6.1 |
| ss | ours | G, 0.5 fF | 1.6 | 127.2 | 271.5 | 39.6 | 8.5 |
| ss | ours | P and C, 12 fF | 1.0 | 259.0 | 356.1 | 41.3 | 8.5 |

`make stage` prints all eight cases of each corner. The pair adds about 40% to the charge the clock delivers, and a held-high cycle no longer recharges the load, so the supply charge of such a cycle is about the same as the paper's stage at 12 fF.

`make char-check` compares five figures with an independent calculation: inv_4's input capacitance with its gate area times Cox plus its extracted wiring, ant_gp_2's dip at 0.5 fF with a plain pulse deck, the setup of A falling and the hold of B falling with plain transients 15 ps either side of each, and ant_ao21_2's energy of G rising while CLK is high with a plain transient.

## Rail pairs

ant_gp_2 and ant_xor2_2 take each input as a rail pair (A and A_N), and a pair moves one rail up and the other down. The rising rail makes its N-block pass whenever CLK is high, and the output follows it, so a pair may move only while CLK is low. It may move from the fall of CLK through half the supply, and must settle by the setup of its falling rail before CLK rises (setup_rising in the Liberty). signoff's hold trial of a rail moves the whole pair after CLK rises, while CLK is still high, so it fails every hold item of these two cells. benches/ant_gp_2_pair_hold.sp and benches/ant_xor2_2_pair_hold.sp stand in for those items and feed the locked rows ant_gp_2_pair_hold and ant_xor2_2_pair_hold.

Each bench, written by benches/pair_hold_deck.tcl, walks each ordered pair of distinct input states once, one move a cycle, at the rated clock with 0.5 fF on every output and 50 ps edges. In one ngspice session it bisects the time of every move about the CLK fall 8 times between -160 and +160 ps (1.25 ps steps). A move holds when every output stays within 10% of the supply of its stored level, from the move or the CLK fall, whichever comes first, to the next CLK rise. benches/pair_hold.tcl takes the latest of these times over all moves as hold_ps, and 0 when that time is before the fall, since the rule already lets a pair move as soon as CLK has fallen. The same session also makes every move in the middle of the high phase, 250 ps before the fall at tt and 500 ps at ss. That is more than twice the largest setup_falling of ant_ao21_2's rising inputs (108 ps at tt, 165 ps at ss). follows_pct is the least output move of the moves that make an N-block pass, and stops_pct the largest drop of those that turn a passing N-block off. The post script fails the bench if a follow is under 90% or a stop is over 10%.

| Cell | Corner | hold_ps | Every move holds from (ps) | Latest move | follows_pct | stops_pct |
| --- | --- | --- | --- | --- | --- | --- |
| ant_gp_2 | tt_025C_1v80 | 0 | -35.00 | A B = 11 to 00 | 100.79 | 2.39 |
| ant_gp_2 | ss_100C_1v60 | 0 | -53.75 | A B = 11 to 00 | 101.49 | 2.85 |
| ant_xor2_2 | tt_025C_1v80 | 0 | -41.25 | A B = 00 to 10 | 97.78 | 2.36 |
| ant_xor2_2 | ss_100C_1v60 | 0 | -68.75 | A B = 00 to 10 | 101.33 | 2.82 |

These are from `signoff run signoff/ocpla.toml` of 2026-12-20 on commit 4d84a1f, against a limit of 60 ps on hold_ps. A follow above 100% ends above the supply. The largest stop is the fall of CLK coupling into a held-high output, which every cycle shows.

`make pair-hold-check` runs the ant_xor2_2 bench at tt and plain three-cycle decks of its latest move on the same extracted netlist. On that commit the move 10 ps before the bisected time lifted X to 0.582 V and failed, and the move 10 ps after it and the move at hold_ps kept X below 2 mV. The least follow was 97.78% in the bench and 97.96% in the plain deck, and the check fails if the two differ by more than 2 points.

The bench shows one more effect of the output switch. A held-low output with 0.5 fF is pulled below ground while CLKD falls after CLK, to -0.30 V for ant_xor2_2 and -0.22 V for P_N of ant_gp_2 at tt (-0.30 V and -0.23 V at ss). A held-high output ends up to 0.08 V above the supply. Neither changes a stored level, and a larger load reduces both.

## Margins

Each ANT cell has three margin benches, which feed its locked hold, glitch and fmax rows. benches/margin_deck.tcl writes them and benches/margin.tcl reads their logs. They run with load_ff (10 fF) on every output and 50 ps edges, and each search runs in one ngspice session.

- CELL_hold evaluates each input state through a 100 ns high phase and then holds it through a 100 ns low phase, with the inputs left at the state. An output's drift is how far it moves from the end of a phase of rated length to the end of the long one, in percent of the supply. low_drift_pct is the largest over every output and state, and high_drift_pct the largest over the outputs whose N-block is off.
- CELL_glitch pulses every data pin in every state towards its other level in the middle of an evaluate, 100 ps wide at half height, after a clean evaluate of the same state. It bisects the height of every pulse 8 times between zero and the full supply (0.39% steps), and keeps the largest at which every output stays within 10% of the supply of its level from the start of the pulse to the end of the CLK fall. tolerance_pct is the least of these. A falling pulse on a high pin cannot move an output, since node A is not precharged during evaluate, so those pulses hold at full height.
- CELL_fmax runs a fixed walk of input states, one a cycle. For each output it takes every pair of states one input apart in which that output changes, in both directions, as closed walks. Every step then switches the output, and every passing evaluate is followed by one that does not pass, which tests precharge recovery (design review R5). The outputs of ant_gp_2 cannot alternate together, since A B = 00 makes both N-blocks pass and no state turns both off, so each walk alternates its own output. The bench bisects the clock period 8 times between 1/rated_mhz and an eighth of it. A period passes when every output is within 10% of the supply of its level at the start of each CLK fall and at the start of the next rise. signoff runs it at ss at 100 C and at -40 C.

| Cell | Corner | low_drift_pct | high_drift_pct | tolerance_pct | Least glitch | fmax_mhz |
| --- | --- | --- | --- | --- | --- | --- |
| ant_gp_2 | tt_025C_1v80 | 0.2896 | 0.0255 | 62.500 | A_N rising, A B = 11 | 1656.96 |
| ant_gp_2 | ss_100C_1v60 | 0.6901 | 0.0015 | 76.562 | A_N rising, A B = 11 | 1087.05 (100 C), 1137.78 (-40 C) |
| ant_ao21_2 | tt_025C_1v80 | 0.3665 | 0.0429 | 62.109 | G rising, C G P = 100 | 1535.23 |
| ant_ao21_2 | ss_100C_1v60 | 0.5456 | 0.0073 | 76.562 | G rising, C G P = 000 | 1011.85 (100 C), 1063.34 (-40 C) |
| ant_xor2_2 | tt_025C_1v80 | 0.3670 | 0.0425 | 66.797 | B rising, A B = 00 | 1535.23 |
| ant_xor2_2 | ss_100C_1v60 | 0.5456 | 0.0065 | 83.984 | B rising, A B = 00 | 1011.85 (100 C), 1063.34 (-40 C) |

These are from the signoff run of the clean-clone CI of commit 08e7af0 (2026-12-20). The limits are a drift of at most 10%, a tolerance of at least 20%, and an fmax of at least 1500 MHz at tt and 750 MHz at ss.

A falling output sets fmax in every cell. It falls through N4, N5 and N2 once CLKD has risen, and these and the delay pair are drawn alike in ant_ao21_2 and ant_xor2_2, which have the same fmax at both corners. ant_gp_2, whose delay pair has 0.20 um lengths where theirs has 0.30 um, is the fastest. At 1.05 times fmax, every sample that fails in plain decks of the walk is a falling output at the end of its evaluate, at 0.22 to 0.27 V at tt and 0.21 to 0.23 V at ss at 100 C. The same decks pass at 0.95 times. These are ant_xor2_2 at tt in `make margin-check`, and the other five in probes outside the repository on 2026-12-20. ant_ao21_2 and ant_xor2_2 clear the tt floor by only 2.3%. At about this load a wider N5 loads CLKD and the fall gets no faster (design review R18), so that margin is the stage's own. At ss every cell runs faster cold than hot, although precharge recovery is slowest cold, so with N3 returned to F recovery does not set fmax.

A held-low output starts its low phase about 0.1 V below ground once CLK and CLKD have fallen, and J, between N4 and N5, is left lower still (-0.28 V for ant_ao21_2 at ss). Through the low phase N4 passes part of P2's leakage on to J. At tt the output therefore falls further (ant_ao21_2 from -0.120 to -0.127 V), and at ss it rises by about half of what P2 alone would give. The rows bind at load_ff. A probe outside the repository, with 0.5 fF in place of 10 fF in the committed hold decks (2026-12-20), gave a low_drift_pct of 8.29 for ant_ao21_2 and 8.07 for ant_gp_2 at ss (2.81 and 2.44 at tt), from a held-low output that starts at -0.32 V.

The glitch bench pulses one pin at a time, at one width, in the middle of the evaluate only, and the hold bench leaves the inputs still during the long phases.

`make margin-check` compares one figure of each kind with a second calculation:

| Figure | Bench | Second calculation |
| --- | --- | --- |
| low_drift_pct, ant_ao21_2 at ss, X held low in C G P = 000 | 0.5456% | The leakage into X, held at the bench's mean level by a source, averaged over a plain transient of one evaluate and the long low phase, is 0.978 nA. Times 99 ns over 10.64 fF (the load and 0.64 fF of extracted wiring on X), that gives 0.569%. The operating point's 2.03 nA, which leaves out J, would give 1.18%. The check fails outside 0.7 to 1.43 times the bench. |
| tolerance_pct, ant_gp_2 at tt, A_N rising in A B = 11 | 62.500% | Plain decks one search step either side: at 62.109% G_N peaks at 0.154 V and holds, at 62.891% it reaches 0.209 V and fails. |
| fmax_mhz, ant_xor2_2 at tt | 1535.23 MHz | Plain decks of the same walk pass at 0.95 times fmax (1458.5 MHz) and fail at 1.05 times (1612.0 MHz). |

## Routed block

block/slice2.v is a 2-bit adder slice, {CO, S} = A + B + CI, that places and routes every row cell before the macro is drawn. clkbuf_8 buffers CLK into ph1 and one inv_4 inverts ph1 into ph2. The ANT stages alternate between the phases, and inv_4s make the operands' complements and invert between phases.

| Phase | Instances | Computes |
| --- | --- | --- |
| ph1, CLK high | gp0, gp1 (ant_gp_2), hold_ci (ant_ao21_2) | P_N and G_N of each bit, CI held |
| ph2, CLK low | sum0 (ant_xor2_2), carry1, hold_g1, hold_p1 (ant_ao21_2) | S0 = P0 ^ CI, C1 = G0 \| P0 CI, G1 and P1 held |
| ph1 of the next cycle | sum1 (ant_xor2_2), carry_out, hold_s0 (ant_ao21_2) | S1 = P1 ^ C1, CO = G1 \| P1 C1, S0 held |

An ant_ao21_2 with G, P and C on one net holds its input for one phase, standing in for the ANT buffer ant_or1_2, which is not drawn yet. Operands set up before a rising edge of CLK give their sum from the next high phase until the rising edge after it, where a register would sample it.

block/flow.tcl runs OpenROAD. It sizes the core for 50% from the cell area on `ocpla_site`, lays tracks on the template's grid, and places ocpla__tap every 28 um in each row (offset by 14 um in alternate rows) and at both row ends. Power is met1 followpins 0.96 um wide, joined by met4 straps that are the VPWR and VGND pins. Then come global and detailed placement, fill_4 and fill_1 in every gap, and global and TritonRoute detailed routing on met1 to met4 with two threads and seed 1. Parasitics come from the rcx rules of OpenROAD-flow-scripts' sky130hd platform. block/stream.tcl has Magic write build/block/block.gds from the routed DEF with our cells' own GDS, and signoff's routed check reads it with build/block/block.odb.

`make block-function` runs block/slice2_tb.v in Icarus over all 32 operand pairs and carry-ins, first two cycles apart and then one cycle apart, and model/check_block.py compares every sum with model/adder.py. `-gspecify` applies the cells' path delays, but Icarus does not evaluate their $setuphold and $width checks, so the run shows logic and phase alignment only. `make block-sta` times the routed netlist and its SPEF in OpenSTA at both corners with a 2 ns clock, the operands launched 0.4 ns after the falling edge, and prints the result without gating it. OpenSTA lets every ANT latch borrow time, so its setup slack reads 0. The closing column is the margin to the edge by which the data must have settled.

| Figure | Value |
| --- | --- |
| Core | 35.42 x 38.08 um (1348.8 um2, 7 rows) |
| Utilisation | 58.1% of the core in cells and taps, before fill |
| Instances | 23 cells, 23 taps, 85 fills |
| Signal wire length | 456.3 um (met1 211.7, met2 196.1, met3 48.6) |

| Corner | Phase | Setup slack (ns) | Closing margin (ns), at | Hold slack (ns) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | ph1 | 0.000 | 0.662, sum1/B_N | 0.254 |
| tt_025C_1v80 | ph2 | 0.000 | 0.855, sum0/B_N | 0.193 |
| tt_025C_1v80 | outputs | 1.161 | 1.161, CO | 0.750 |
| ss_100C_1v60 | ph1 | 0.000 | 0.515, sum1/B_N | 0.253 |
| ss_100C_1v60 | ph2 | 0.000 | 0.761, sum0/B_N | 0.303 |
| ss_100C_1v60 | outputs | 0.941 | 0.941, CO | 0.914 |

The figures are from build/block/flow.txt and build/block/sta.txt of `make signoff` and `make block-sta` on commit 60f79ae (2026-12-20), with the wider ANT cells of the output switch. Each kind was compared once with a separate calculation on the clean-clone CI run of commit 7cffb5b (2026-12-19), whose block had the narrower cells (core 1066.0 um2, 58.9%, 432.0 um of wire, ph1 margin 0.771 ns at gp1/B_N at tt); those calculations were not repeated here. A script outside the repository read that run's routed DEF: its component areas over the core give 628.1 um2 and 58.92%, and the lengths of its routed segments add up to 433.9 um, against OpenROAD's 432.0 um, which leaves pin extensions out. At gp1/B_N (tt) the rising CLK edge at 2.000 ns, the ph1 clock delay of 0.159 ns and the setup of B_N rising (-0.061 ns at a 53 ps CLK slew and -0.080 ns at 122 ps in lib/, so -0.064 ns at about 61 ps) give 2.223 ns, and B[1] at 1.400 ns through invert_b1 (0.052 ns) arrives at 1.452 ns, a margin of 0.771 ns. Known limits:

- ph2 is one inverter behind ph1, so both phases are high for the inverter's delay after every rising edge of CLK. In that window a ph1 output that changes (a rise as soon as its node A falls) passes through a static inv_4 into ph2 inputs that still evaluate. The macro's non-overlapping generator (design review R8) is not built, and the block is not simulated at the transistor level.
- OpenSTA takes a falling operand as data for a latch that closes on the next rising edge, so it does not flag an operand that falls while CLK is high (design review C1). The 0.4 ns input delay from the falling edge is an assumption about the driver, not a result.
- The SPEF is extracted once, with the nominal rules, and serves both corners.

## Layout

| Path | Holds |
| --- | --- |
| tcl/ocpla/ | drawing package: template, devices, contacts, pins, the ANT stage |
| layout/CELL.tcl | one Magic script per cell |
| cdl/CELL.cdl | schematics, written apart from the layout |
| verilog/CELL.v | behavioural models, with specify blocks written by char/specify.tcl |
| char/ | characteriser and specify writer |
| lib/ | Liberty at both corners, copied from build/lib by `make lib-update` and compared with the rebuilt ones |
| benches/ | decks of the spec rows (the tap's, the dip and the rail-pair hold benches) with their generators and readers, the clkbuf_8 and delay-pair sizing sweeps, and the ant_stage comparison |
| block/ | slice2 netlist, its testbench, the OpenROAD, Magic and OpenSTA scripts and their make fragments |
| model/ | reference adder model and the slice2 result check |
| lef/ | LEF of the site and of each cell, copied from build/lef by `make lef-update` and compared with the rebuilt ones |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | tcltest cases, pytest cases of model/, inputs we wrote (tests/cases) and planted fault patches (tests/faults) |
| doc/ | design review table and the macro description |

## Build and test

The project needs the `signoff` command of the chip machine, with Magic 8.3, Netgen, KLayout, ngspice, OpenROAD (openroad and sta) and Icarus Verilog on PATH, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) for its sky130hd rcx rules, Python 3.11 with numpy and pytest, and the sky130A kit under PDK_ROOT (default /opt/pdk). On a fresh machine:

    bash .ci/run        # installs what is missing, then runs make check
    make check          # pytest and tcltest cases, make, the characterisation checks, the block's function
                        # and timing runs, signoff run, the dip, pair hold and margin checks, the review decks,
                        # the ant_stage bench, then the pending list

`make stage` runs benches/ant_stage.sp at tt and ss (make check runs it too), and `make sizing` runs benches/ant_switch_sizing.sp at the four corners it names. `make` alone draws every cell into build/gds and build/lef, extracts each with `signoff extract`, characterises them into build/lib, writes build/verilog and routes the block into build/block. `make review` runs the second-review decks of doc/design_review.rst on the extracted ant_gp_2 and prints what they show, which gates nothing. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the pending list is empty the run ends SIGNOFF OPEN, which means that everything that fails is listed in signoff/pending with its reason.
