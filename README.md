# ocpla

ocpla is a small SKY130 cell library of all-N-transistor (ANT) dynamic cells and the static cells around them, and, when it is complete, an 8-bit pipelined carry-lookahead adder macro tiled from those cells. It is meant for designers whose adder synthesised from sky130_fd_sc_hd is too slow. The adder follows "Power-Aware Design of An 8-Bit Pipelining ANT-Based CLA Using Data Transition Detection" (Section 2), re-sized for sky130A at 1.8 V.

Every cell is drawn by a Magic Tcl script on one template of 5.44 um rows (`ocpla_site`, 0.46 um by 5.44 um), with met1 rails 0.96 um wide on the top and bottom edges, nwell over the top half and pins on li1 at site-grid x. N devices are sky130_fd_pr__nfet_01v8_lvt and P devices sky130_fd_pr__pfet_01v8. Taps are separate cells, placed at most 28 um apart.

## Commands

| Command | Does |
| --- | --- |
| `bash .ci/run` | installs what the machine lacks, then runs `make check` |
| `make` | draws every cell, extracts and characterises it, writes LEF, Liberty and Verilog into build/, and routes the block |
| `make check` | tcltest and pytest cases, `make`, the follow check, the characterisation, dip, pair hold, margin and share checks, the block's function and timing runs, `signoff run signoff/ocpla.toml`, the slice2 settle check, the review decks and the stage bench, then the pending list |
| `make lef-update lib-update` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/ |
| `make sizing`, `make or-sizing` | the sizing sweeps of the ANT stage and of ant_or4_2 (printed, not gated, not in `make check`) |
| `make -j2 block-fmax` | the highest clock at which the extracted routed block gets every pair right, at both corners side by side (not in `make check`) |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the pending list (signoff/pending) is empty the run ends SIGNOFF OPEN, which means that everything that fails is listed there with its reason.

## Cells

| Cell | Function | Pins | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- |
| ocpla__tap | nwell to VPWR, substrate to VGND | VPWR, VGND | 0.92 x 5.44 | 5.00 |
| ocpla__inv_4 | Y = !A | A, Y, VPWR, VGND, VPB, VNB | 1.84 x 5.44 | 10.01 |
| ocpla__clkbuf_8 | X = A, balanced rise and fall | A, X, VPWR, VGND, VPB, VNB | 4.14 x 5.44 | 22.52 |
| ocpla__fa_2 | COUT = A B \| A CIN \| B CIN, SUM = A ^ B ^ CIN (mirror adder) | A, B, CIN, COUT, SUM, VPWR, VGND, VPB, VNB | 9.20 x 5.44 | 50.05 |
| ocpla__ha_2 | COUT = A & B, SUM = A ^ B | A, B, COUT, SUM, VPWR, VGND, VPB, VNB | 5.52 x 5.44 | 30.03 |
| ocpla__conb_1 | HI = 1, LO = 0, through a cross-tied pair | HI, LO, VPWR, VGND, VPB, VNB | 1.84 x 5.44 | 10.01 |
| ocpla__fill_1, ocpla__fill_4 | fill, one and four sites | VPWR, VGND, VPB, VNB | 0.46 and 1.84 x 5.44 | 2.50, 10.01 |
| ocpla__ant_gp_2 | P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high | A, A_N, B, B_N, CLK, P_N, G_N, VPWR, VGND, VPB, VNB | 14.72 x 5.44 | 80.08 |
| ocpla__ant_ao21_2 | X = G \| (P & C), evaluated while CLK is high | G, P, C, CLK, X, VPWR, VGND, VPB, VNB | 8.28 x 5.44 | 45.04 |
| ocpla__ant_xor2_2 | X = A ^ B, evaluated while CLK is high | A, A_N, B, B_N, CLK, X, VPWR, VGND, VPB, VNB | 8.74 x 5.44 | 47.55 |
| ocpla__ant_or4_2 | X = A \| B \| C \| D, evaluated while CLK is high | A, B, C, D, CLK, X, VPWR, VGND, VPB, VNB | 5.06 x 5.44 | 27.53 |

Areas are the lvs figures of `signoff run signoff/ocpla.toml` (run of 2026-12-20 on commit 60f79ae, for ant_or4_2 of 2026-12-21 on commit 6a69aec, and for fa_2, ha_2 and conb_1 of 2026-12-21 on commit 408b7d2). clkbuf_8 is one input finger (0.55 um N, 2.1 um P) driving four output fingers (0.6 um N, 2.1 um P each), sized with benches/clkbuf_8_sizing.sp so that rise and fall match into 50 fF (schematic, tt: 124.9 / 125.8 ps, slews 58.2 / 57.2 ps). The fills carry only rails, wells, implants and the cell boundary (LEF class CORE SPACER); fill_1's nwell reaches 0.19 um past both sides, as the kit's does, to keep its 0.84 um width. The tap has no logic, so signoff runs benches/tap.sp in place of the logic check: it prints the current between the rails (at most 1 pA) and the capacitance the tap adds to them (at least 0.1 fF; 0.61 fF). The ANT cells are built from one stage, drawn by the same procedure in every cell (ant_gp_2 has two), and ant_or4_2 is drawn by the procedure that will draw the macro's PLA rows. Each output takes its N-block's function as CLK rises and holds while CLK is low. While CLK is high it rises when the function rises, but an input that falls then leaves it as it is until the next rising edge, because node A cannot recharge before CLK falls. The Verilog models do the same, and `make follow-check` compares them with the extracted cells at tt in the four cases of tests/cases/model_follow.txt. The planted fault ant_models_follow_fall makes the models follow a falling input, and the check must fail on it. The stage pulls its output down through N4 on CLK and N5 on CLKD, a copy of CLK delayed by two inverters inside the cell (one pair in ant_gp_2, shared by both stages), so that a held-high output is not pulled down before a passing N-block has turned N2 off. With 0.5 fF on the output and a CLK edge of 10 ps from 20% to 80%, a held-high output dips by at most 7.2% of the supply at tt and 7.9% at ss (see below). ant_ao21_2 and ant_or4_2 take single-rail inputs: one may rise while CLK is high and X follows it, but a falling input must settle before CLK rises. ant_gp_2 and ant_xor2_2 take both rails of each input (A and A_N, B and B_N), which must be complementary and change only while CLK is low. The rest of the plan (more cells, benches and the macro) is listed in signoff/pending.

## Characterisation

char/ is a Tcl characteriser. It writes ngspice decks on the netlists of `signoff extract` (build/extracted) and runs them, one session per folder under build/char, one thread each, with as many sessions at once as `nproc` gives. It writes build/lib/ocpla__tt_025C_1v80.lib and build/lib/ocpla__ss_100C_1v60.lib, which `make lib-update` copies to lib/. char/specify.tcl then writes the specify blocks of verilog/ from the tt Liberty.

| Corner | Process | Supply | Temperature |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Delay and power tables are 7 by 7 over input slew (20% to 80%, a straight ramp) and output load, with 50% delay thresholds, on the kit's grids (inv_4's for inv_4, fa_2 and ha_2, clkbuf_8's for clkbuf_8, ha_2's loads for ANT cells). A static cell has one table session per input and side state in which that input moves an output, each point taking the slowest side state, and the leakage of every input state. conb_1 has only its leakage. Where both outputs of fa_2 or ha_2 move in one window, the charge of every load that rises is taken out of that window's energy. An ANT cell is a latch open while CLK is high (`latch` with `enable : "CLK"`, one per output). Its CLK-to-output tables come from one session that runs a fixed sequence of input states at every table point, each evaluate starting from the other rail, and each point takes the slowest state. A single-rail input also gets a rise-only arc to the output (combinational, positive_unate) from one session per side state in which it moves the output, taking the slowest.

Setup and hold are searched at three CLK slews, with the data at the same slew and 0.5 fF on the outputs (the lightest load, where an output follows its data soonest). A move with a falling pin, which is every move of a rail pair, is timed about the rising CLK edge (setup_rising, hold_rising). A rising single-rail input is followed while CLK is high and is timed about the falling edge (setup_falling, hold_falling). Each search runs in one session and bisects 8 times after checking its upper bound. The shortest high CLK pulse is searched the same way.

An output's internal energy is that of the evaluate phase in which it switches, less the CV2 of its load. The precharge that follows is in the CLK pin's own energy, which is that of a cycle in which an N-block passes. A cycle in which none passes spends much less.

A data pin's capacitance is its charge over the whole low phase in which it moves. The fall figure therefore includes charge that the precharge couples into the pin before it falls, and it overstates the load of a falling edge. The pin's `capacitance` is the mean of rise and fall.

Each session prints its wall time as it ends, and the run closes with the ten longest. The CLK-to-output table sessions of the ANT cells are the longest (49 s for ant_gp_2 at tt with four workers, in the run of 2026-12-20 for commit 21bc825).

The decks include the MOSFET files of libs.tech/combined (parameters_fet_CORNER, parameters_res_nom, parameters_cap_nom, models_global, models_fet) rather than sky130.lib.spice, which takes about 7 s to read its other device families. A probe outside the repository gave the same CLK-to-P_N delay of ant_gp_2 at ss with both (2026-12-19), and the decks of `make char-check` read the full library.

Known limits of the Liberty, each listed in signoff/pending or doc/design_review.rst:

- The Liberty times each rail about the rising edge, as signoff requires, and cannot carry the rule that a rail pair moves only while CLK is low (see Rail pairs below). signoff's arcs check fails every hold item of ant_gp_2 and ant_xor2_2, and these items are 'tool:' rows of signoff/pending.
- An ANT output falls only once CLKD has risen and then through three devices in series (N4, N5 and N2), so its fall from CLK is still slower than its rise (173.1 against 164.0 ps for ant_ao21_2 at tt, 53 ps and 12.2 fF), and far slower than the paper's stage (45.5 ps in `make stage`). N4, N5 and N2 are 1.35 um wide.
- The low CLK pulse (precharge) is not characterised.

Figures at tt from lib/ocpla__tt_025C_1v80.lib (ant_gp_2, ant_ao21_2 and ant_xor2_2 from the characterisation run of 2026-12-20 for commit 21bc825, ant_or4_2 from the run of 2026-12-21 on its 11-site layout; inv_4 and clkbuf_8 from earlier runs, whose tables the later runs left unchanged), at 53 ps input slew, beside the kit's tt Liberty at the same slew. clkbuf_8 and the kit's clkbuf_8 share one load grid, so their rows are table points. Energy is the internal energy of a rising plus a falling output. The ANT cells also spend clock energy in each cycle in which an N-block passes (ant_gp_2 91 fJ with one stage passing, ant_ao21_2 86 fJ, ant_xor2_2 86 fJ, ant_or4_2 79 fJ). A cycle in which none passes spends much less, and ant_gp_2 with both stages passing spends more. lib/ gives the CLK pin the passing figure whatever the state. The kit's a21o_2, xor2_2 and or4_2 tables are interpolated to 12.2 fF along their own load grids. The kit's or4_2 is a NOR4 and an inverter, so its X falls only once the NOR4's output has risen through four pfets in series.

| Cell | Area (um2) | Load | Delay rise / fall (ps) | Input capacitance (fF) | Energy (fJ) |
| --- | --- | --- | --- | --- | --- |
| ocpla__inv_4, A to Y | 10.01 | 16.8 fF | 58.8 / 32.6 | A 8.87 | 21.1 |
| sky130_fd_sc_hd__inv_4, A to Y | 6.26 | 16.8 fF | 68.9 / 42.3 | A 9.00 | 17.5 |
| ocpla__clkbuf_8, A to X | 22.52 | 21.3 fF | 121.8 / 117.3 (slews 41.7 / 38.4) | A 3.73 | 89.9 |
| sky130_fd_sc_hd__clkbuf_8, A to X | 13.76 | 21.3 fF | 137.0 / 151.3 (slews 54.9 / 42.6) | A 3.92 | 88.8 |
| ocpla__clkbuf_8, A to X | | 74.5 fF | 162.4 / 162.4 (slews 87.5 / 86.8) | | 93.3 |
| sky130_fd_sc_hd__clkbuf_8, A to X | | 74.5 fF | 202.2 / 197.7 (slews 138.7 / 90.0) | | 93.7 |
| ocpla__ant_gp_2, CLK to P_N | 80.08 | 12.2 fF | 170.5 / 180.9 | CLK 12.51, A 1.41, A_N 4.25, B 1.82, B_N 5.16 | 69.3 |
| ocpla__ant_gp_2, CLK to G_N | | 12.2 fF | 147.5 / 183.8 | | 56.6 |
| sky130_fd_sc_hd__ha_2, A to SUM | 15.01 | 12.2 fF | 193.5 / 308.1 | A 3.48, B 3.28 | 32.4 |
| sky130_fd_sc_hd__ha_2, A to COUT | | 12.2 fF | 197.6 / 206.5 | | 32.4 |
| ocpla__ant_ao21_2, CLK to X | 45.04 | 12.2 fF | 164.0 / 173.1 | CLK 7.38, G 1.55, P 1.56, C 1.61 | 45.6 |
| ocpla__ant_ao21_2, G to X (CLK high) | | 12.2 fF | 146.1 / none | | 35.8 (rise only) |
| sky130_fd_sc_hd__a21o_2, A1 to X | 8.76 | 12.2 fF | 145.1 / 215.8 | A1 2.36, A2 2.31, B1 2.38 | 34.5 |
| ocpla__ant_xor2_2, CLK to X | 47.55 | 12.2 fF | 163.2 / 170.7 | CLK 7.30, A 1.14, A_N 1.15, B 1.76, B_N 1.78 | 45.7 |
| sky130_fd_sc_hd__xor2_2, A to X | 16.27 | 12.2 fF | 213.4 / 87.4 | A 8.98, B 8.17 | 31.2 |
| ocpla__ant_or4_2, CLK to X | 27.53 | 12.2 fF | 149.0 / 155.4 | CLK 6.55, A 0.87, B 1.06, C 0.88, D 1.08 | 42.5 |
| ocpla__ant_or4_2, A to X (CLK high) | | 12.2 fF | 154.8 / none | | 35.1 (rise only) |
| sky130_fd_sc_hd__or4_2, A to X | 8.76 | 12.2 fF | 142.1 / 719.7 | A 1.43, B 1.72, C 1.51, D 1.35 | 31.3 |

The ANT cells' delays run from CLK, with their inputs set up while CLK was low, and the kit cells' from the input named. An ANT data pin's capacitance is the mean of rise and fall, and its fall figure includes the charge that the precharge couples into the pin (see Characterisation). G of ant_ao21_2, for example, has 1.07 fF rise and 2.03 fF fall in lib/.

## Static cells

fa_2, ha_2 and conb_1 are the static cells that a block around the macro needs. Each N device is nfet_01v8_lvt and each P device pfet_01v8, 0.15 um long, as in every row cell.

fa_2 is the mirror adder. The carry gate makes con = !(A B | CIN (A | B)) and the sum gate sn = !(A B CIN | con (A | B | CIN)), each with a pull-up that mirrors its pull-down, and two inverters of two fingers each drive COUT and SUM. The carry gate has a strip of its own (contact columns 1 to 6), and the sum gate and both inverters share the other (columns 8 to 19), so the two can have different widths. The inputs run on li1 tracks between the strips, and con, sn, SUM and COUT cross from the N strip to the P strip on met1 at their contact columns. Gate pads of neighbouring gates sit two tracks apart.

benches/fa_2_sizing.sp sizes it on schematic devices at tt, with 53 ps input edges and 10 fF on COUT. Each input moves with the other two unequal both ways (six copies), and the bench takes the worst rise and fall of COUT. With one width everywhere the fall is the slower, because con rises through two pfets in series while the inverter's N devices are the narrower. Widening every P device helps little, since the inverter's P devices then load con, so the carry gate gets wide P devices of its own.

| Sum strip N / P (um) | Carry strip N / P (um) | COUT rise (ps) | COUT fall (ps) |
| --- | --- | --- | --- |
| 0.65 / 1.0 | 0.65 / 1.0 | 116.2 | 174.6 |
| 0.84 / 1.2 | 0.84 / 1.2 | 107.2 | 170.6 |
| 0.84 / 1.0 | 0.65 / 2.0 | 140.4 | 118.2 |
| 0.84 / 1.0 | 0.65 / 1.8 | 136.9 | 124.3 |
| 0.84 / 1.2 | 0.65 / 1.8 | 134.7 | 130.3 |
| 0.84 / 1.0 (drawn) | 0.65 / 1.6 | 133.4 | 132.0 |

These are the rows of `ngspice -b benches/fa_2_sizing.sp` of 2026-12-21. The extracted cell in lib/ gives 172.4 ps rise (from B) and 177.0 ps fall (from A) at 53 ps and 10 fF at tt, read by linear interpolation between the 5.2 and 16.8 fF points, so the balance holds within 3% after extraction. At ss the two are 264.8 and 247.3 ps. The sum gate's pull-up has three pfets in series, and SUM is the slower output (323.0 ps worst fall at tt into 16.8 fF).

ha_2 is a NAND2 into COUT's inverter and an OAI21, !((A | B) & CN), into SUM's inverter, on 0.65 um N and 1.0 um P devices, with two fingers in each inverter. conb_1 is a pfet from VPWR to HI with its gate on LO and an nfet from VGND to LO with its gate on HI, so no gate sits on a rail. Plain decks of the extracted conb_1 (outside the repository) settled HI and LO to the rails from an operating point and from a supply ramped over 1 ns at tt and ss, and from a start at the wrong levels. During that ramp LO rose to 0.65 V at tt before it fell back.

Figures from lib/ at 53 ps into 16.8 fF (a point of our static grid; the kit's tables are interpolated along their load grids), the worst over input pins, beside the kit's cells. Energy is the largest rise plus fall internal energy of one input pin. The characterisation run is that of 2026-12-21 for commit 408b7d2.

| Cell, output | Area (um2) | tt rise / fall (ps) | ss rise / fall (ps) | Input capacitance, tt (fF) | Energy, tt (fJ) | Leakage, tt / ss (nW) |
| --- | --- | --- | --- | --- | --- | --- |
| ocpla__fa_2, COUT | 50.05 | 195.1 / 193.2 | 296.6 / 269.4 | A 12.76, B 12.47, CIN 9.43 | 117.2 | 1.75 / 9.73 |
| ocpla__fa_2, SUM | | 297.4 / 323.0 | 420.3 / 478.0 | | 131.7 | |
| sky130_fd_sc_hd__fa_2, COUT | 22.52 | 244.2 / 430.3 | 454.3 / 858.6 | A 7.70, B 6.95, CIN 5.09 | 41.9 | 0.0065 / 10.33 |
| sky130_fd_sc_hd__fa_2, SUM | | 617.9 / 514.6 | 1190.4 / 1050.9 | | 42.1 | |
| ocpla__ha_2, COUT | 30.03 | 155.3 / 147.9 | 231.7 / 201.9 | A 4.95, B 6.06 | 89.9 | 1.98 / 10.63 |
| ocpla__ha_2, SUM | | 243.7 / 220.4 | 343.4 / 311.6 | | 89.9 | |
| sky130_fd_sc_hd__ha_2, COUT | 15.01 | 215.0 / 216.8 | 400.8 / 395.6 | A 3.48, B 3.28 | 36.3 | 0.0062 / 9.13 |
| sky130_fd_sc_hd__ha_2, SUM | | 367.9 / 318.8 | 685.0 / 625.0 | | 36.1 | |
| ocpla__conb_1 | 10.01 | | | | | 0.0000 / 0.0000 |
| sky130_fd_sc_hd__conb_1 | 3.75 | | | | | 0.0032 / 0.0030 |

Our cells are about twice the kit's area, since every row is 16 tracks tall, and their wider devices make them faster than the kit's at both corners but give them 1.4 to 1.9 times the input capacitance and 2.5 to 3.1 times the internal energy. At tt their lvt nfets leak 270 to 320 times more than the kit's cells, while at ss the two are alike. conb_1 has no path between the rails but the well diode and the devices' junctions, and its leakage (1.6e-18 W at tt) prints as zero at the Liberty's seven decimals of a nW. In a cell with two outputs both move in the same window, so the energy of that window (less the charge of every load that rises in it) stands in the internal power of both outputs' arcs, and a sum over arcs counts it twice.

## Output switch and its dip

In the paper's stage N4 joins the output to K as soon as CLK rises, while N2 still holds K low, so an output that was high and stays high is pulled down until node A falls (finding F1 of doc/design_review.rst). We put N5 in series with N4 (X, N4 on CLK, J, N5 on CLKD, K) and make CLKD from CLK with two inverters inside the cell. The switch may pull a held-high output down only once a passing N-block has turned N2 off, so the pair's delay is a trade between the dip it leaves and the fall time it costs.

benches/ant_switch_sizing.sp (`make sizing`) sizes the pair by its dip. It runs each cell's slowest passing N-block (two devices in series) on schematic devices with the extracted cells' CLKB and CLKD wiring, and sweeps the length of the pair's first nfet. The first pfet and the second inverter stay at 0.42/0.15 um, so that CLKD rises sharply and falls soon after CLK. For each length it gives the held-high dip at 0.5 fF with a 10 ps CLK edge (20% to 80%, the smallest slew of the Liberty tables) at ff_100C_1v95 and ff_n40C_1v95, nominal and as the worst of 40 local-mismatch samples (seeds 1 to 40, the same samples at every length), and the rise and fall into 12 fF at tt and ss with a 53 ps edge. The drawn length is the shortest whose worst sample stays within 10% at both fast corners. A second sweep, at the drawn pair, sets the width of N4, N5 and N2 together and that of P2 by the least larger of rise and fall into 12 fF at tt. It stops at the widths that fit the cell's present width in sites (1.35 um and 1.8 um, with N5's gate contact moved up over a wide N5), and prints the 50 fF figures beside each row for the macro. benches/sizing.tcl reads the four logs, prints both tables with the drawn rows last, and fails if a drawn size is not the one its rule picks.

| Cell | Pair's first nfet (W/L, um) | N4, N5, N2 (um) | P2 (um) | ff hot dip, nominal / worst (%) | ff cold dip, nominal / worst (%) | tt rise / fall, 12 fF (ps) | ss rise / fall, 12 fF (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ant_ao21_2 | 0.42 / 0.26 | 1.35 | 1.0 | 6.47 / 8.82 | 6.75 / 6.91 | 158.5 / 162.4 | 242.4 / 250.5 |
| ant_xor2_2 | 0.42 / 0.24 | 1.35 | 1.0 | 7.69 / 9.60 | 6.77 / 6.91 | 157.8 / 160.2 | 241.3 / 246.8 |
| ant_gp_2 (two N5 on CLKD) | 0.42 / 0.15 | 1.35 | 1.2 | 5.51 / 5.64 | 5.51 / 5.69 | 165.9 / 171.0 | 248.5 / 262.2 |
| ant_or4_2 (one input of four passing) | 0.42 / 0.22 | 1.3 | 1.0 | 6.22 / 9.47 | 6.46 / 6.60 | 148.2 / 152.2 | 225.7 / 235.3 |

These are the drawn rows of `make sizing` on commit 21bc825 (2026-12-20, 52 minutes with the four corners in parallel). The hot corner sets every length. ant_ao21_2 and ant_xor2_2 have the same stage and N-block in the deck and differ only in their samples: at 0.24 um the worst of ant_ao21_2's is 10.98% and that of ant_xor2_2's 9.60%, so the rule gives them different pairs, and ant_xor2_2's is the closest to the limit. ant_gp_2's two stages load CLKD with two N5 gates, and its dip stays under 6% even at the shortest length. The ant_or4_2 row is from `make sizing` of 2026-12-21 on commit 424e244 (60 minutes, the four corners in parallel on six cores), which gave the other three cells' rows unchanged and passed every cell's drawn sizes. ant_or4_2 has its own stage and wiring in the deck, since its N block (0.6 um), its output devices (1.3 um) and its wiring differ from the other cells'. At 0.20 um its worst sample at ff_100C_1v95 is 12.06% (sample 13), so the rule takes 0.22 um (9.47%), and among the widths the compact row can draw (N4, N5 and N2 up to 1.3 um, P2 at 1.0 um only) it takes 1.3 / 1.0. With a 0.15 um pair the worst sample was 19.09% at ff hot, and a plain dip bench on the extracted cell gave 10.46% nominal. The deck's pair carries the same 1.4 fF on CLKB for every cell, where ant_or4_2's extraction has 1.09 fF; in a copy of the deck with the extracted value, no mismatch and the wiring of the cell before ND1 was lengthened, the nominal ff hot dip of ant_or4_2 at 0.20 um rose from 7.82% to 9.58%, so its pick may be short. The deck steps at 2 ps at most. At 10 ps it read the sharp-edge dips up to 2 points shallow (ant_ao21_2 at 0.22 um: 7.91% against 9.92% at 0.5 ps and 9.88% at 2 ps, nominal at ff hot), and the cells of commit a9b746c were drawn from that run with pairs 0.02 um shorter. The deck's devices are schematic ones: run on the extracted cells of commit 21bc825 without mismatch, the dip benches gave 6.63% (ant_ao21_2 and ant_xor2_2) and 5.61% (ant_gp_2) at ff_100C_1v95 and 6.79%, 6.76% and 5.69% at ff_n40C_1v95, about 0.1 to 0.2 points above the deck's nominal figures (probe outside the repository, 2026-12-20). The mismatch samples were drawn in the deck only.

The pair was first drawn by a threshold on node A, with both of the devices that set its delay 0.30 um long (and 0.20 um in ant_gp_2). That cost most of the fall time, because the long second pfet made CLKD rise slowly. On the extracted cells, CLK to X into 12.2 fF at 53 ps (lib/):

| Cell, output | tt rise / fall before (ps) | tt rise / fall now (ps) | ss rise / fall before (ps) | ss rise / fall now (ps) |
| --- | --- | --- | --- | --- |
| ant_ao21_2, X | 178.4 / 249.7 | 164.0 / 173.1 | 263.5 / 381.8 | 251.4 / 268.9 |
| ant_xor2_2, X | 178.7 / 249.7 | 163.2 / 170.7 | 264.0 / 381.9 | 250.1 / 265.0 |
| ant_gp_2, P_N | 179.5 / 224.0 | 170.5 / 180.9 | 265.5 / 346.1 | 255.3 / 279.9 |
| ant_gp_2, G_N | 156.9 / 224.2 | 147.5 / 183.8 | 223.8 / 346.5 | 212.7 / 284.9 |

"Before" is lib/ on commit 7e491a3 and "now" the characterisation run of 2026-12-20 for commit 21bc825. In the width sweep the wider N4, N5 and N2 slow the rise a little (ant_ao21_2 at tt with P2 at 1.0 um: 155.8 ps at 1.0 um, 158.5 ps at 1.35 um), and the width rule takes a wider P2 where the rise would otherwise be the larger figure (ant_gp_2).

The dip rows bind at tt and ss with 0.5 fF on the output and CLK edges of dip_clk_slew_ps (10 ps from 20% to 80%). Each bench (benches/ant_CELL_dip.sp, written by benches/dip_deck.tcl) walks every ordered pair of input states, one a cycle at the rated clock, and benches/dip.tcl takes the lowest point of every output that stays high over the evaluate, its falling CLK edge included.

| Row | tt_025C_1v80 (%) | ss_100C_1v60 (%) | Limit (%) |
| --- | --- | --- | --- |
| ant_gp_2_dip | 6.17 | 6.89 | 10 |
| ant_ao21_2_dip | 7.17 | 7.90 | 10 |
| ant_xor2_2_dip | 7.10 | 7.80 | 10 |
| ant_or4_2_dip | 6.80 | 7.64 | 10 |

These are from `make signoff` of 2026-12-20 on the cells of commit 21bc825, and for ant_or4_2 from `make signoff` of 2026-12-21 on its 11-site layout. The benches' inputs move 1 ps apart, one source after another, since with three sources breaking at one instant ngspice 45 stopped the ant_or4_2 bench at ss with "timestep too small"; the other three cells gave the same figures before and after that change. With a 53 ps edge the cells as first drawn gave 2.28% to 2.31% at tt and 2.82% to 2.86% at ss (commit 60f79ae), and before N5 the same benches gave 102.5% at tt and 102.3% to 102.4% at ss (`signoff sim` on the cells of commit b6f4a04, built outside the repository), an output pulled just below ground. The plan puts the larger dip at a sharp edge down to J, which loses part of its charge while node A precharges before CLKD has fallen and then shares charge with the output when CLK rises. J was not probed in this work. `make dip-check` runs the ant_ao21_2 bench and a plain two-cycle deck of C, G, P = 1, 0, 1 with the same 10 ps edge on the same extracted netlist and load, and fails if their dips differ by more than 20% (7.097% and 7.112% on the cells of commit 21bc825).

The width sweep shows what the output devices buy into a heavier load. ant_ao21_2 at its drawn pair, from the same run:

| N4, N5, N2 / P2 (um) | tt 12 fF rise / fall (ps) | tt 50 fF rise / fall (ps) | ss 50 fF rise / fall (ps) |
| --- | --- | --- | --- |
| 1.0 / 1.0 | 155.8 / 171.5 | 283.9 / 312.1 | 402.0 / 495.5 |
| 1.35 / 1.0 (drawn) | 158.5 / 162.4 | 279.3 / 264.9 | 410.0 / 413.8 |
| 1.35 / 1.8 | 141.9 / 165.0 | 226.6 / 268.0 | 332.3 / 419.2 |

benches/ant_stage.sp (`make stage`) keeps the paper's stage beside ours on ant_ao21_2's N-block, with schematic devices at ant_ao21_2's drawn sizes and a 53 ps CLK edge. Supply charge is that of one whole cycle in which the output stays high, and clock charge is what CLK delivers on its rising edge (run of 2026-12-20 on commit 21bc825):

| Corner | Stage | Passing, load | Dip (%) | Rise (ps) | Fall (ps) | Supply (fC) | Clock (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | paper's | G, 0.5 fF | 101.0 | 96.4 | 15.4 | 42.8 | 7.3 |
| tt | paper's | P and C, 12 fF | 70.8 | 156.8 | 45.5 | 55.4 | 7.3 |
| tt | ours | G, 0.5 fF | 1.6 | 87.7 | 125.3 | 44.9 | 9.9 |
| tt | ours | P and C, 12 fF | 1.1 | 158.7 | 162.6 | 47.1 | 9.9 |
| ss | paper's | G, 0.5 fF | 101.5 | 142.5 | 27.2 | 39.1 | 6.4 |
| ss | paper's | P and C, 12 fF | 72.8 | 237.3 | 64.1 | 50.4 | 6.4 |
| ss | ours | G, 0.5 fF | 2.0 | 133.0 | 193.6 | 40.8 | 8.7 |
| ss | ours | P and C, 12 fF | 1.3 | 242.5 | 250.6 | 42.6 | 8.7 |

`make stage` prints all eight cases of each corner. The pair adds about a third to the charge the clock delivers, and a held-high cycle no longer recharges the load, so the supply charge of such a cycle is below the paper's stage at 12 fF.

`make fall-check` (in make check) compares the CLK-to-X fall of ant_ao21_2 at 53 ps and 12.2 fF at tt in lib/ with a plain ngspice deck of the extracted cell in the same state, and fails if they differ by more than 5% (173.1 ps against 172.7 ps on the cells of commit 21bc825). `make char-check` compares five figures with an independent calculation: inv_4's input capacitance with its gate area times Cox plus its extracted wiring, ant_gp_2's dip at 0.5 fF with a plain pulse deck, the setup of A falling and the hold of B falling with plain transients 15 ps either side of each, and ant_ao21_2's energy of G rising while CLK is high with a plain transient.

## ant_or4_2 and the PLA rows

ant_or4_2 is one PLA row of four inputs. `ocpla::ant_or NAME N` draws an ANT OR stage of 1 to 9 parallel input devices (pins A to I) and refuses any other N. It does not use the fixed part of the other single-stage cells, whose columns stand 0.345 um apart. Every N device of the stage shares one strip from y = 0.36 um, each contact serving the gates on both sides: the N block (0.6 um), then N3 and N1 (1.0 um), then N2, N5 and N4 (1.3 um). ND1 and ND2 sit on a short strip over N1, with PD1 and PD2 straight above them, so that N1, ND1 and PD1 share one CLK poly column, which widens to ND1's 0.22 um over the pair strip. The procedure draws ND1 from 0.15 to 0.26 um long, N4, N5 and N2 at 1.3 um and P2 at 1.0 um only, and refuses other sizes. P1 and P3 stand over the N block and P2 over N4. A row of one or two inputs gains sites on the left to keep room for P1 and P3, so rows of one to three inputs are 4.60 um wide, and each further input adds a site (5.06 um for four, 7.36 um for nine). Magic DRC passes for every N from 1 to 9, but only the four-input row has a schematic for LVS.

ant_or4_2 is 27.53 um2 against the plan's 26 um2 (three times the kit's or4_2), so it stays in signoff/pending. The nine devices of the main strip need 4.41 um with the edge clearances, and ND2 finds no free column beside them within 10 sites. The compact stage has costs. N4, N5 and N2 are 1.3 um wide, where the width sweep of the other cells went to 1.35 um, because the pair strip must keep its spacing to them and to the nwell. Four spacings around ND1 sit exactly at their minimum, and an ND1 longer than 0.265 um needs a wider cell. The pins of A and C are their gate-contact pads only (0.17 by 0.33 um), CLK's pin is 0.33 um tall, and D's pin has the K riser of met1 0.16 um away, though the routed block reaches all of them. CLK runs on a poly column of about 4.8 um from N1 through ND1 to PD1, about 15 squares from its contact to N1, and node A reaches N2 and P2 through about 11 squares of poly. The extraction takes no resistance, so these are not in lib/. Node A carries 3.04 fF of extracted wiring and 0.91 um2 of diffusion.

benches/ant_or4_2_sizing.sp (`make or-sizing`, about 9 minutes with three corners in parallel) sweeps P1 (0.42 to 1.0 um), P2 (1.0 to 1.8 um) and the N block (0.42 to 1.35 um) on schematic devices with the extracted wiring, at the drawn pair and output devices. For each size it gives the rise and fall from CLK into 10 fF at tt, ss and ss at -40 C, and one figure for each locked row: the held-low drift, the charge-sharing rise of X, the held-high dip, the glitch tolerated and the time node A takes to precharge. benches/or_sizing.tcl keeps the sizes within 1.25 times every row's limit and picks the least larger of rise and fall at tt. On the 11-site cell with its 0.22 um pair it picks P1 1.0 um, P2 1.0 um and a 0.6 um N block (149.1 ps), which are drawn (`make or-sizing` of 2026-12-21, 66 of 101 rows past a margin). The margin is thin. P1 0.8 um gives 149.2 ps, and N blocks of 0.8 and 1.0 um give 149.3 ps. The sweep first ran on the 19-site row that came before, where it picked the same sizes (151.9 ps against 152.4 ps for a 1.0 um block). There the extracted 0.6 um block made the rise from CLK slower (155.4 against 149.0 ps at tt and 12.2 fF, characterisation runs of 2026-12-21) and the rise from an input slower still (160.8 against 145.4 ps). It lowered each input's capacitance from about 1.6 to 1.2 fF, which the macro's stage-1 outputs drive about 20 times each, and it lowered fmax_tt from 1930.26 to 1868.61 MHz (`signoff sim` and `make signoff` of 2026-12-21). A P1 under 0.8 um leaves node A short of precharge within half a period at 1.25 times the fmax floor.

ant_or4_2_share (benches/ant_or4_2_share.sp, written by benches/share_deck.tcl and read by benches/share.tcl) judges charge sharing. After a lead-in evaluate and a quiet cycle with every input low, it runs all 24 orders of A, B, C and D, one a cycle at the rated clock: each input in turn is raised and dropped while CLK is low (10 ps edges), and an evaluate in which none passes follows. X is held low throughout, with load_ff on it. worst_pct is the largest rise of X over the low phase and the following evaluate.

| Corner | worst_pct | Order | Node A lowest | Quiet cycle |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 3.530 | CBAD | 1.609 V (10.58% below the supply) | 3.540 |
| ss_100C_1v60 | 3.315 | CBAD | 1.437 V (10.20%) | 3.341 |

These are from `make signoff` of 2026-12-21 on the 11-site layout. The figure is not charge sharing. In plain reruns of the deck outside the repository X did not rise above its starting level during the low phase, at either corner or load, while the inputs pulled node A down, and the worst order is within 0.03 points of the quiet cycle, in which no input moves. The rise comes at the CLK edge that starts the evaluate and lasts until CLKD turns N5 on. A plain deck of the quiet cycle on the extracted cell with 0.5 fF (outside the repository) took a held-low X from -0.41 V to +0.28 V at tt (15.5% of the supply above ground), peaking 7 ps before CLKD reaches half the supply, and to +0.19 V at ss (12.1%). On the 19-site row the share deck with dip_load_ff gave 13.5% at tt and 10.5% at ss. No locked row bounds this rise of a held-low output, so it is a caveat row of signoff/pending.

`make share-check` (in make check) compares node A's dip with the capacitive divider of A and F. The totals on A and F come from a plain deck of the extracted cell that drives each node over its swing and integrates the charge (8.24 fF on A and 2.81 fF on F, of which the Cw lines are 2.59 and 0.51 fF). With P1's gate tied to VPWR so that A floats, and D rising onto a low F, the divider gives a 0.429 V dip and the plain deck 0.402 V (1.07 times). The check fails outside 0.80 to 1.25 times. A swapped sense would give 3.40 times and the Cw lines alone 0.77 times. In the bench's own conditions, with P1 on, A dips 0.187 V, 0.46 of the floating dip. The check also runs the bench at tt through `signoff sim` and the quiet cycle as a plain deck, and fails if X's rise differs by more than 10% (3.540% in both). These are from the run of 2026-12-21.

## Rail pairs

ant_gp_2 and ant_xor2_2 take each input as a rail pair (A and A_N), and a pair moves one rail up and the other down. The rising rail makes its N-block pass whenever CLK is high, and the output follows it, so a pair may move only while CLK is low. It may move from the fall of CLK through half the supply, and must settle by the setup of its falling rail before CLK rises (setup_rising in the Liberty). signoff's hold trial of a rail moves the whole pair after CLK rises, while CLK is still high, so it fails every hold item of these two cells. benches/ant_gp_2_pair_hold.sp and benches/ant_xor2_2_pair_hold.sp stand in for those items and feed the locked rows ant_gp_2_pair_hold and ant_xor2_2_pair_hold.

Each bench, written by benches/pair_hold_deck.tcl, walks each ordered pair of distinct input states once, one move a cycle, at the rated clock with 0.5 fF on every output and 50 ps edges. In one ngspice session it bisects the time of every move about the CLK fall 8 times between -160 and +160 ps (1.25 ps steps). A move holds when every output stays within 10% of the supply of its stored level, from the move or the CLK fall, whichever comes first, to the next CLK rise. benches/pair_hold.tcl takes the latest of these times over all moves as hold_ps, and 0 when that time is before the fall, since the rule already lets a pair move as soon as CLK has fallen. The same session also makes every move in the middle of the high phase, 250 ps before the fall at tt and 500 ps at ss. That is more than twice the largest setup_falling of ant_ao21_2's rising inputs (108 ps at tt, 165 ps at ss). follows_pct is the least output move of the moves that make an N-block pass, and stops_pct the largest drop of those that turn a passing N-block off. The post script fails the bench if a follow is under 90% or a stop is over 10%.

| Cell | Corner | hold_ps | Every move holds from (ps) | Latest move | follows_pct | stops_pct |
| --- | --- | --- | --- | --- | --- | --- |
| ant_gp_2 | tt_025C_1v80 | 0 | -37.50 | A B = 11 to 00 | 102.52 | 2.45 |
| ant_gp_2 | ss_100C_1v60 | 0 | -56.25 | A B = 11 to 00 | 102.41 | 2.95 |
| ant_xor2_2 | tt_025C_1v80 | 0 | -45.00 | A B = 00 to 10 | 102.58 | 2.80 |
| ant_xor2_2 | ss_100C_1v60 | 0 | -76.25 | A B = 00 to 10 | 102.00 | 3.43 |

These are from `make signoff` of 2026-12-20 on the cells of commit 21bc825, against a limit of 60 ps on hold_ps. A follow above 100% ends above the supply. The largest stop is the fall of CLK coupling into a held-high output, which every cycle shows.

`make pair-hold-check` runs the ant_xor2_2 bench at tt and plain three-cycle decks of its latest move on the same extracted netlist. On the cells of commit 21bc825 the move 10 ps before the bisected time (-55 ps) lifted X to 0.526 V and failed, and the move 10 ps after it and the move at hold_ps kept X below 1 mV. The least follow was 102.58% in the bench and in the plain deck, and the check fails if the two differ by more than 2 points.

The bench shows one more effect of the output switch. On the cells of commit 4d84a1f a held-low output with 0.5 fF was pulled below ground while CLKD fell after CLK, to -0.30 V for ant_xor2_2 and -0.22 V for P_N of ant_gp_2 at tt (-0.30 V and -0.23 V at ss). This was not measured again on the resized cells. A held-high output ends up to 0.08 V above the supply. Neither changes a stored level, and a larger load reduces both.

## Margins

Each ANT cell has three margin benches, which feed its locked hold, glitch and fmax rows. benches/margin_deck.tcl writes them and benches/margin.tcl reads their logs. They run with load_ff (10 fF) on every output and 50 ps edges, and each search runs in one ngspice session.

- CELL_hold evaluates each input state through a 100 ns high phase and then holds it through a 100 ns low phase, with the inputs left at the state. An output's drift is how far it moves from the end of a phase of rated length to the end of the long one, in percent of the supply. low_drift_pct is the largest over every output and state, and high_drift_pct the largest over the outputs whose N-block is off.
- CELL_glitch pulses every data pin in every state towards its other level in the middle of an evaluate, 100 ps wide at half height, after a clean evaluate of the same state. It bisects the height of every pulse 8 times between zero and the full supply (0.39% steps), and keeps the largest at which every output stays within 10% of the supply of its level from the start of the pulse to the end of the CLK fall. tolerance_pct is the least of these. A falling pulse on a high pin cannot move an output, since node A is not precharged during evaluate, so those pulses hold at full height.
- CELL_fmax runs a fixed walk of input states, one a cycle. For each output it takes every pair of states one input apart in which that output changes, in both directions, as closed walks. Every step then switches the output, and every passing evaluate is followed by one that does not pass, which tests precharge recovery (design review R5). The outputs of ant_gp_2 cannot alternate together, since A B = 00 makes both N-blocks pass and no state turns both off, so each walk alternates its own output. The bench bisects the clock period 8 times between 1/rated_mhz and an eighth of it. A period passes when every output is within 10% of the supply of its level at the start of each CLK fall and at the start of the next rise. signoff runs it at ss at 100 C and at -40 C.

| Cell | Corner | low_drift_pct | high_drift_pct | tolerance_pct | Least glitch | fmax_mhz |
| --- | --- | --- | --- | --- | --- | --- |
| ant_gp_2 | tt_025C_1v80 | 0.3629 | 0.0685 | 64.062 | A_N rising, A B = 11 | 1892.79 |
| ant_gp_2 | ss_100C_1v60 | 0.6643 | 0.0046 | 78.906 | A_N rising, A B = 11 | 1335.07 (100 C), 1323.00 (-40 C) |
| ant_ao21_2 | tt_025C_1v80 | 0.2168 | 0.0440 | 64.062 | G rising, C G P = 000 | 1822.06 |
| ant_ao21_2 | ss_100C_1v60 | 0.6176 | 0.0089 | 78.516 | G rising, C G P = 100 | 1288.05 (100 C), 1213.27 (-40 C) |
| ant_xor2_2 | tt_025C_1v80 | 0.1934 | 0.0357 | 69.141 | B rising, A B = 00 | 1822.06 |
| ant_xor2_2 | ss_100C_1v60 | 0.6336 | 0.0100 | 87.891 | B rising, A B = 00 | 1288.05 (100 C), 1213.27 (-40 C) |
| ant_or4_2 | tt_025C_1v80 | 0.1683 | 0.0005 | 73.828 | A rising, A B C D = 0000 | 1943.08 |
| ant_or4_2 | ss_100C_1v60 | 1.0311 | 0.0008 | 91.406 | A rising, A B C D = 0000 | 1385.66 (100 C), 1288.05 (-40 C) |

These are from `make signoff` of 2026-12-20 on the cells of commit 21bc825, and for ant_or4_2 of 2026-12-21. On the cells of commit 7e491a3, before the pair and the output devices were resized, the fmax rows gave 1656.96 (ant_gp_2) and 1535.23 MHz (ant_ao21_2 and ant_xor2_2) at tt and 1087.05 and 1011.85 MHz at ss at 100 C, the slower of the two temperatures then. The limits are a drift of at most 10%, a tolerance of at least 20%, and an fmax of at least 1500 MHz at tt and 750 MHz at ss.

With the shorter pair and wider N4, N5 and N2 the fall is no longer what sets fmax. At 1.05 times fmax every sample that fails in plain decks of the walk is an output that should have risen, still below 90% of the supply at the end of an evaluate in which two N-block devices in series pass: 1.57 to 1.62 V at tt (ant_ao21_2, ant_xor2_2 and P_N of ant_gp_2) and 1.40 to 1.41 V at ss (ant_ao21_2 at 100 C and at -40 C). The same decks pass at 0.95 times. ant_xor2_2 at tt is in `make margin-check` (cells of commit 21bc825), and the others were probes outside the repository on the cells of commit a9b746c, whose pairs were 0.02 um shorter in ant_ao21_2 and ant_xor2_2 and whose fmax rows gave the same figures but for ant_xor2_2 (1833.48 MHz at tt, 1299.49 MHz at ss at 100 C). The rise waits for node A to fall through the series N-block before P2 can charge the load, and at ss it is slowest cold, so the cells now run slower at -40 C than at 100 C. The ss rows clear their 750 MHz floor widely, but ant_ao21_2 and ant_xor2_2 at -40 C are only 1.1% above the 1200 MHz that this resizing aimed at.

A held-low output starts its low phase 0.12 to 0.14 V below ground once CLK and CLKD have fallen (hold benches on the cells of commit 21bc825), and J, between N4 and N5, is left lower still (-0.28 V for ant_ao21_2 at ss on the cells of commit 7e491a3). Through the low phase N4 passes part of P2's leakage on to J. At tt the output therefore falls further (ant_ao21_2 from -0.141 to -0.145 V), and at ss it rises by about half of what P2 alone would give. The rows bind at load_ff. A probe outside the repository on the cells of commit 7e491a3, with 0.5 fF in place of 10 fF in the committed hold decks, gave a low_drift_pct of 8.29 for ant_ao21_2 and 8.07 for ant_gp_2 at ss (2.81 and 2.44 at tt), from a held-low output that starts at -0.32 V. It was not repeated on the resized cells.

The glitch bench pulses one pin at a time, at one width, in the middle of the evaluate only, and the hold bench leaves the inputs still during the long phases.

`make margin-check` compares one figure of each kind with a second calculation (run of 2026-12-20 on the cells of commit 21bc825):

| Figure | Bench | Second calculation |
| --- | --- | --- |
| low_drift_pct, ant_ao21_2 at ss, X held low in C G P = 000 | 0.6176% | The leakage into X, held at the bench's mean level by a source, averaged over a plain transient of one evaluate and the long low phase, is 1.16 nA. Times 99 ns over 10.64 fF (the load and 0.64 fF of extracted wiring on X), that gives 0.675% (1.09 times the bench). The operating point's 2.19 nA, which leaves out J, would give 1.27%. The check fails outside 0.7 to 1.43 times the bench. |
| tolerance_pct, ant_gp_2 at tt, A_N rising in A B = 11 | 64.062% | Plain decks one search step either side: at 63.672% G_N peaks at 0.137 V and holds, at 64.453% it reaches 0.184 V and fails. |
| fmax_mhz, ant_xor2_2 at tt | 1822.06 MHz | Plain decks of the same walk pass at 0.95 times fmax (1731.0 MHz) and fail at 1.05 times (1913.2 MHz), first on X at 1.58 V at the end of an evaluate in which it should have risen. |

## Routed block

block/slice2.v is a 2-bit adder slice, {CO, S} = A + B + CI, that places and routes every row cell before the macro is drawn. clkbuf_8 buffers CLK into ph1 and one inv_4 inverts ph1 into ph2. The ANT stages alternate between the phases, and inv_4s make the operands' complements and invert between phases. Beside it, a static path gives {TC, T} = A + B with no clock, from an ha_2 on bit 0 and an fa_2 on bit 1.

| Phase | Instances | Computes |
| --- | --- | --- |
| ph1, CLK high | gp0, gp1 (ant_gp_2), hold_ci (ant_ao21_2) | P_N and G_N of each bit, CI held |
| ph2, CLK low | sum0 (ant_xor2_2), carry1, hold_g1 (ant_ao21_2), hold_p1 (ant_or4_2) | S0 = P0 ^ CI, C1 = G0 \| P0 CI, G1 and P1 held |
| ph1 of the next cycle | sum1 (ant_xor2_2), carry_out, hold_s0 (ant_ao21_2) | S1 = P1 ^ C1, CO = G1 \| P1 C1, S0 held |

One conb_1 ties the spare inputs of the cells that hold a signal for one phase, standing in for the ANT buffer ant_or1_2, which is not drawn yet: hold_ci is an ant_ao21_2 with G on LO and P on HI, so X = CI, hold_g1 and hold_s0 have P and C on LO, and hold_p1 is an ant_or4_2 with B, C and D on LO. Operands set up before a rising edge of CLK give their sum from the next high phase until the rising edge after it, where a register would sample it. The operands must not move before ph1 has fallen, one clkbuf_8 delay after the falling edge of CLK, since gp0 and gp1 evaluate until then. Operands that move at the falling edge itself give wrong sums.

block/flow.tcl runs OpenROAD. It sizes the core for 50% from the cell area on `ocpla_site`, lays tracks on the template's grid, and places ocpla__tap every 28 um in each row (offset by 14 um in alternate rows) and at both row ends. Power is met1 followpins 0.96 um wide, joined by met4 straps that are the VPWR and VGND pins. Then come global and detailed placement and fill_4 and fill_1 in every gap. The flow then stops unless every row is covered end to end with no overlap (report::row_gaps in block/report.tcl), and the planted fault block_no_fill, which leaves the fill out, must stop it. Global and TritonRoute detailed routing follow, on met1 to met4 with two threads and seed 1. Magic's LEF writer leaves cut layers out, so the drawing package adds every mcon it draws to the cell's LEF obstructions. Without them the first route of this block with fa_2 put the router's own mcons within 0.19 um of two of fa_2's, on COUT and SUM (signoff's routed check: Magic mcon.2 at four places, KLayout ct.1_b and ct.2). Parasitics come from the rcx rules of OpenROAD-flow-scripts' sky130hd platform. block/stream.tcl has Magic write build/block/block.gds from the routed DEF with our cells' own GDS, and signoff's routed check reads it with build/block/block.odb.

`make block-function` runs block/slice2_tb.v in Icarus over all 32 operand pairs and carry-ins, first two cycles apart and then one cycle apart, and model/check_block.py compares every sum with model/adder.py. The testbench also writes T and TC of each pair 50 ps before the next rising edge, and `check_block.py --no-carry-in` compares them with A + B. The planted fault static_half_adder_swap exchanges SUM and COUT of the half adder and must fail that check. `-gspecify` applies the cells' path delays, but Icarus does not evaluate their $setuphold and $width checks, so the run shows logic and phase alignment only. `make block-sta` times the routed netlist and its SPEF in OpenSTA at both corners with a 2 ns clock, the operands launched 0.4 ns after the falling edge, and prints the result without gating it. OpenSTA lets every ANT latch borrow time, so its setup slack reads 0. The closing column is the margin to the edge by which the data must have settled.

| Figure | Value |
| --- | --- |
| Core | 39.10 x 38.08 um (1488.9 um2, 7 rows) |
| Utilisation | 57.5% of the core in cells and taps before fill, 100.0% with fill (7 rows, no gap) |
| Instances | 26 cells, 23 taps, 94 fills |
| Signal wire length | 586.2 um (met1 241.3, met2 240.3, met3 104.7) |

| Corner | Group | Setup slack (ns) | Closing margin (ns), at | Hold slack (ns) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | ph1 | 0.000 | 0.744, sum1/B_N | 0.270 |
| tt_025C_1v80 | ph2 | 0.000 | 0.950, sum0/B_N | 0.180 |
| tt_025C_1v80 | outputs | 1.244 | 1.244, S[0] | 0.744 |
| tt_025C_1v80 | static | 0.749 | 0.749, T[1] | 0.986 |
| ss_100C_1v60 | ph1 | 0.000 | 0.634, sum1/B_N | 0.278 |
| ss_100C_1v60 | ph2 | 0.000 | 0.899, sum0/B_N | 0.292 |
| ss_100C_1v60 | outputs | 1.064 | 1.064, S[0] | 0.913 |
| ss_100C_1v60 | static | 0.521 | 0.521, T[1] | 1.062 |

The figures are from build/block/flow.txt and build/block/sta.txt of `make block` and `make block-sta` of 2026-12-21 on commit a7ec6b7. Before fa_2, ha_2 and conb_1 the block was 1313.8 um2 at 58.3% (23 cells, 93 fills, 455.8 um of wire). The static path is timed as a full cycle between falling-edge registers, since its operands are launched from the falling edge. Taken to the rising edge, as the sums are, it would have 0.2 ns and fail by 0.251 ns at tt. The utilisation was worked out again from the netlist and the LEFs: 26 cells (740.7 um2) and 23 taps (115.1 um2) over the 1488.9 um2 core give 57.48%. At tt the static path's arrival (the falling edge at 1.000 ns, 0.400 ns of input delay, 0.151 ns through ha_2 and 0.300 ns through fa_2) against the next falling edge less 0.400 ns gives the 0.749 ns in the table. The block's transistor-level run and its highest clock are under Transistor level below. Each kind of figure was compared once with a separate calculation on the clean-clone CI run of commit 7cffb5b (2026-12-19), whose block had the narrower cells (core 1066.0 um2, 58.9%, 432.0 um of wire, ph1 margin 0.771 ns at gp1/B_N at tt); those calculations were not repeated here. A script outside the repository read that run's routed DEF: its component areas over the core give 628.1 um2 and 58.92%, and the lengths of its routed segments add up to 433.9 um, against OpenROAD's 432.0 um, which leaves pin extensions out. At gp1/B_N (tt) the rising CLK edge at 2.000 ns, the ph1 clock delay of 0.159 ns and the setup of B_N rising (-0.061 ns at a 53 ps CLK slew and -0.080 ns at 122 ps in lib/, so -0.064 ns at about 61 ps) give 2.223 ns, and B[1] at 1.400 ns through invert_b1 (0.052 ns) arrives at 1.452 ns, a margin of 0.771 ns. Known limits:

- ph2 is one inverter behind ph1, so both phases are high for the inverter's delay after every rising edge of CLK. In that window a ph1 output that changes (a rise as soon as its node A falls) passes through a static inv_4 into ph2 inputs that still evaluate. The macro's non-overlapping generator (design review R8) is not built. In the extracted block both phases are above 20% of the supply together for 120.3 ps a cycle at tt and 174.7 ps at ss, and no sum is wrong at the rated clocks (see below).
- OpenSTA takes a falling operand as data for a latch that closes on the next rising edge, so it does not flag an operand that falls while CLK is high (design review C1). The 0.4 ns input delay from the falling edge is an assumption about the driver, not a result.
- The SPEF is extracted once, with the nominal rules, and serves both corners.

### Transistor level

block/extract.tcl has Magic flatten build/block/block.gds and extract it with capacitance only into build/block/slice2.spice, a netlist of devices and wiring capacitors with no cell subcircuits. It uses `extract all`, then `ext2spice lvs` with no capacitance threshold. A probe outside the repository ran the same commands on inv_4 alone and got all 15 capacitances of `signoff extract` to the last digit. The same probe showed that `extract no all` before `extract do capacitance` and `extract do coupling` inflates coupling a hundredfold (35.9 fF between A and Y of inv_4 against 0.19 fF), so the script leaves Magic's extract options at their defaults. Before flattening it reads the routed DEF with `-annotate -labels`, which labels each net with its DEF name and adds no geometry, so inner nets such as ph1 and ph2 keep their names. It stops on a missing layout, on ports in another order than the deck's, and on a netlist with no device. `make block` runs it after the stream-out, in about 1.4 s.

The bench drives the block one operand pair a cycle. tests/cases/slice2_vectors.txt holds 64 pairs, all 32 values of A, B and CI in counting order and then the same 32 in an order drawn once with seed 1, each with the S and CO of model/adder.py. model/slice2_vectors.py writes it, and pytest compares the committed file with the script's output and every sum in it with the model. benches/slice2_deck.tcl writes benches/slice2_vectors.sp from the file:

- The clock runs at the corner's rated_mhz. Each pair moves in the middle of the low phase, with the characterisation's 50 ps data slew.
- Every output (S, CO, T and TC) carries 5 fF.
- CLK comes from a 53 ps source through an ocpla__clkbuf_8, as a clock tree's last buffer would drive the pin. signoff refuses a deck that instantiates none of the library's cells, and this driver is the one cell that the deck instantiates.
- The deck writes the CLK pin, S, CO, ph1 and ph2 to a waveform file, which the post script benches/slice2_vectors.tcl reads.

| Figure | Meaning |
| --- | --- |
| wrong | pairs whose S or CO differs from the file, sampled 50 ps before the third rising edge at the CLK pin after the pair moved; an output exactly at half the supply counts as wrong |
| settle_margin_ps | least time from an output's last crossing of half the supply to its sample |
| overlap_ps | longest time in one cycle (from the middle of one low phase to the next) that ph1 and ph2 are both above 20% of the supply |

The locked row slice2_vectors holds wrong to 0 at both corners. signoff notes that the deck holds 285 kit devices that are in no layout it extracts itself. They are the block's, from block/extract.tcl, and signoff's routed check runs DRC and LVS on the same GDS. `make -j2 block-fmax` bisects rated_mhz through `signoff sim` of the same bench, first running the bracket's ends, which must pass and fail, then six steps.

| Corner | Clock | wrong | settle_margin_ps | overlap_ps | Highest clock with no wrong pair |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 1000 MHz | 0 of 64 | 614.5 (S0, pair 61) | 120.3 | 1593.8 MHz (1625.0 MHz: 1 wrong) |
| ss_100C_1v60 | 500 MHz | 0 of 64 | 1429.5 (S0, pair 61) | 174.7 | 1132.8 MHz (1156.2 MHz: 1 wrong) |

The first three figures are from `make signoff` of 2026-12-21 on the slice2 files of commit 75226c4, and the highest clocks from `make -j2 block-fmax` on the same files (brackets 1000 to 3000 MHz at tt and 500 to 2000 MHz at ss, 8.3 and 10.8 minutes). Beside them, `make block-function` checks the logic in Icarus at a 4 ns period and evaluates no transistor. At 2 GHz the extracted block gets 36 of the 64 pairs wrong at tt, and at 1.25 GHz 29 at ss. The overlap comes at the rising edge, while ph2 falls one inv_4 behind ph1. Over the full cycles it runs from 115.2 to 120.3 ps at tt and from 170.0 to 174.7 ps at ss, a spread of about half the bench's 10 ps step. It corrupts no sum at the rated clocks.

The planted fault slice2_carry_swap_transistors takes the patch of slice2_carry_swap (carry1's G and P swapped) through place and route, extraction and this bench, and must fail the row. In `make signoff` of the same run it gave 24 wrong pairs at both corners. From the logic, C1 = P0 | G0 CI is wrong exactly when CI is low and A0 or B0 is high, which is 3 of the 8 values of A0, B0 and CI, so 12 of the 32 pairs in each half, and each such pair has a wrong S1.

`make slice2-check` (in `make check`) runs the bench at tt through `signoff sim`, takes the pair with the least settle margin among the first eight, and runs the same netlist and stimulus up to that pair as a plain ngspice deck, with the kit's whole library and a 2 ps step. There ngspice's own measures find the third CLK edge, the output's last crossing of half the supply and the crossings of 20% of the supply by ph1 and ph2. Both figures must agree within 5 ps or 2%. On commit dbb334d the bench gave 615.7 ps on S0 of pair 4 and the plain deck 616.4 ps, and the overlap of cycle 5 was 119.7 ps in the bench and 119.2 ps in the plain deck. An earlier form of the check ran the plain deck to pair 61, which sets settle_margin_ps: 615.2 ps against the bench's 614.5 ps, in 8 minutes.

## Layout

| Path | Holds |
| --- | --- |
| tcl/ocpla/ | drawing package: template, devices, contacts, pins, the ANT stage, and the mcon cuts it adds to each LEF's obstructions |
| layout/CELL.tcl | one Magic script per cell |
| cdl/CELL.cdl | schematics, written apart from the layout |
| verilog/CELL.v | behavioural models, with specify blocks written by char/specify.tcl |
| char/ | characteriser and specify writer |
| lib/ | Liberty at both corners, copied from build/lib by `make lib-update` and compared with the rebuilt ones |
| benches/ | decks of the spec rows (the tap's, the dip, rail-pair hold, margin and share benches) with their generators and readers, the log reader they share (bench_log.tcl), the clkbuf_8 and fa_2 sweeps, the ANT stage sizing deck with its reader (sizing.tcl), the ant_or4_2 width sweep with its reader (or_sizing.tcl), the ant_stage comparison, and the slice2 bench's writer and reader (slice2_deck.tcl, slice2_vectors.tcl) |
| block/ | slice2 netlist, its testbench, the OpenROAD, Magic and OpenSTA scripts, the Magic extraction of the routed block, the fmax bisection and their make fragments |
| model/ | reference adder model, the slice2 result check and the writer of the slice2 bench's pairs |
| lef/ | LEF of the site and of each cell, copied from build/lef by `make lef-update` and compared with the rebuilt ones |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | tcltest cases, pytest cases of model/, inputs we wrote (tests/cases) and planted fault patches (tests/faults) |
| doc/ | design review table and the macro description |

## Build and test

The project needs the `signoff` command of the chip machine, with Magic 8.3, Netgen, KLayout, ngspice, OpenROAD (openroad and sta) and Icarus Verilog on PATH, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) for its sky130hd rcx rules, Python 3.11 with numpy and pytest, and the sky130A kit under PDK_ROOT (default /opt/pdk). `bash .ci/run` installs what is missing and runs `make check`, which prints the wall and CPU time of each stage. On a clean clone of commit 5100bb6 with an empty HOME on two cores (`taskset -c 0,1`, 2026-12-21), make check took 1450 s, of which characterisation took 655 s, signoff 534 s (spec rows 391 s with slice2_vectors at both corners, planted faults 142 s), the block flow 31 s, the slice2 check 58 s and the follow check 1.2 s. Runs of 65ba8aa, d0915a6, 48a8594, f5dd12c and dbb334d the same way took 1515 s, 1215 s, 2350 s, 2114 s and 2415 s, with characterisation at 701 s, 521 s, 1050 s, 1014 s and 1087 s. The characteriser and the cells are the same in all six, and the cause of the spread was not found. On f8f8a43, before the slice2 bench, make check took 1297 s, with characterisation at 725 s on the same characteriser and cells.

`make stage` runs benches/ant_stage.sp at tt and ss (make check runs it too). `make sizing` runs benches/ant_switch_sizing.sp at the four corners that benches/sizing.tcl reads and prints its tables. It is not part of make check, and its fast corners took 60 minutes each on one core with ant_or4_2 in it (2026-12-21). `make or-sizing` runs benches/ant_or4_2_sizing.sp at tt, ss and ss at -40 C. `make` alone draws every cell into build/gds and build/lef, extracts each with `signoff extract`, characterises them into build/lib, writes build/verilog and routes the block into build/block. `make review` runs the second-review decks of doc/design_review.rst on the extracted ant_gp_2 and prints what they show, which gates nothing.
