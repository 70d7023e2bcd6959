# ocpla

ocpla is a small SKY130 cell library of all-N-transistor (ANT) dynamic cells and the static cells around them, and, when it is complete, an 8-bit pipelined carry-lookahead adder macro tiled from those cells. It is meant for designers whose adder synthesised from sky130_fd_sc_hd is too slow. The adder follows "Power-Aware Design of An 8-Bit Pipelining ANT-Based CLA Using Data Transition Detection" (Section 2), re-sized for sky130A at 1.8 V.

Every cell is drawn by a Magic Tcl script on one template of 5.44 um rows (`ocpla_site`, 0.46 um by 5.44 um), with met1 rails 0.96 um wide on the top and bottom edges, nwell over the top half and pins on li1 at site-grid x. N devices are sky130_fd_pr__nfet_01v8_lvt and P devices sky130_fd_pr__pfet_01v8. Taps are separate cells, placed at most 28 um apart.

## Cells

| Cell | Function | Pins | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- |
| ocpla__tap | nwell to VPWR, substrate to VGND | VPWR, VGND | 0.92 x 5.44 | 5.00 |
| ocpla__inv_4 | Y = !A | A, Y, VPWR, VGND, VPB, VNB | 1.84 x 5.44 | 10.01 |
| ocpla__ant_gp_2 | P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high | A, A_N, B, B_N, CLK, P_N, G_N, VPWR, VGND, VPB, VNB | 11.04 x 5.44 | 60.06 |

Areas are the lvs figures of `signoff run signoff/ocpla.toml` (run of 2026-12-19). The tap has no logic, so signoff runs benches/tap.sp in place of the logic check: it prints the current between the rails (at most 1 pA) and the capacitance the tap adds to them (at least 0.1 fF; 0.61 fF). ant_gp_2 is two ANT stages. Each output follows the N-block while CLK is high and holds while CLK is low, so it is a latch open on CLK high. The inputs come as both rails (A and A_N, B and B_N), which must be complementary and change only while CLK is low. The rest of the plan (more cells, benches, the routed block and the macro) is listed in signoff/pending.

## Characterisation

char/ is a Tcl characteriser. It writes ngspice decks on the netlists of `signoff extract` (build/extracted) and runs them, one session per folder under build/char, one thread each, with as many sessions at once as `nproc` gives. It writes build/lib/ocpla__tt_025C_1v80.lib and build/lib/ocpla__ss_100C_1v60.lib, which `make lib-update` copies to lib/. char/specify.tcl then writes the specify blocks of verilog/ from the tt Liberty.

| Corner | Process | Supply | Temperature |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Delay and power tables are 7 by 7 over input slew (20% to 80%, a straight ramp) and output load, with 50% delay thresholds, on the kit's grids (inv_4's for inv_4, ha_2's loads for ANT cells). inv_4 has one table session per input and the leakage of every input state. An ANT cell is a latch open while CLK is high (`latch` with `enable : "CLK"`, one per output). Its CLK-to-output tables come from one session that runs a fixed sequence of input states at every table point, each evaluate starting from the other rail, and each point takes the slowest state. Setup and hold of each rail are searched against the rising CLK edge, at three CLK slews with the data at the same slew and 4.2 fF on the outputs. Each search runs in one session and bisects 8 times after checking its upper bound. The shortest high CLK pulse is searched the same way.

The decks include the MOSFET files of libs.tech/combined (parameters_fet_CORNER, parameters_res_nom, parameters_cap_nom, models_global, models_fet) rather than sky130.lib.spice, which takes about 7 s to read its other device families. A probe outside the repository gave the same CLK-to-P_N delay of ant_gp_2 at ss with both (2026-12-19), and the decks of `make char-check` read the full library.

Known limits of the Liberty, each listed in signoff/pending or doc/design_review.rst:

- A high ANT output dips at the start of every evaluate that keeps it high (finding F1). With 0.5 fF it reaches about 0 V, so signoff's arcs check fails every setup and hold item of ant_gp_2, and the ss pulse item.
- The setup and hold of a rail cover that rail alone. A rail pair that moves while CLK is high has one rail rising, which the stage follows, so the rails of ant_gp_2 must not move from CLK rising to CLK falling. Liberty does not carry this; signoff accepts only rising-edge constraints on these pins.
- The low CLK pulse (precharge) is not characterised.

Figures at tt from lib/ocpla__tt_025C_1v80.lib (run of 2026-12-19), at 53 ps input slew, beside the kit's tt Liberty at the same grid point. Energy is the internal energy of a rising plus a falling output; ant_gp_2 also spends its clock energy (69 fJ a cycle) in every cycle.

| Cell | Load | Delay rise / fall (ps) | Input capacitance (fF) | Energy (fJ) |
| --- | --- | --- | --- | --- |
| ocpla__inv_4, A to Y | 16.8 fF | 58.8 / 32.6 | A 8.87 | 21.1 |
| sky130_fd_sc_hd__inv_4, A to Y | 16.8 fF | 68.9 / 42.3 | A 9.00 | 17.5 |
| ocpla__ant_gp_2, CLK to P_N | 12.2 fF | 152.1 / 56.5 | CLK 9.56, A 1.41, A_N 3.72, B 1.83, B_N 4.63 | 46.6 |
| ocpla__ant_gp_2, CLK to G_N | 12.2 fF | 130.1 / 56.4 | | 28.4 |
| sky130_fd_sc_hd__ha_2, A to SUM | 12.2 fF | 193.5 / 308.1 | A 3.48, B 3.28 | 32.4 |
| sky130_fd_sc_hd__ha_2, A to COUT | 12.2 fF | 197.6 / 206.5 | | 32.4 |

ant_gp_2's delays run from CLK, with its inputs set up while CLK was low, and ha_2's from its input A.

`make char-check` compares four figures with an independent calculation: inv_4's input capacitance with its gate area times Cox plus its extracted wiring, ant_gp_2's dip with a plain pulse deck, and the setup of A falling and the hold of B falling with plain transients 15 ps either side of each.

## Layout

| Path | Holds |
| --- | --- |
| tcl/ocpla/ | drawing package: template, devices, contacts, pins, the ANT stage |
| layout/CELL.tcl | one Magic script per cell |
| cdl/CELL.cdl | schematics, written apart from the layout |
| verilog/CELL.v | behavioural models, with specify blocks written by char/specify.tcl |
| char/ | characteriser and specify writer |
| lib/ | Liberty at both corners, copied from build/lib by `make lib-update` and compared with the rebuilt ones |
| benches/ | decks of the spec rows (the tap's bench) |
| lef/ | LEF of the site and of each cell, copied from build/lef by `make lef-update` and compared with the rebuilt ones |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | tcltest cases, second-review decks (tests/cases) and planted fault patches (tests/faults) |
| doc/ | design review table and the macro description |

## Build and test

The project needs the `signoff` command of the chip machine, with Magic 8.3, Netgen, KLayout and ngspice on PATH and the sky130A kit under PDK_ROOT (default /opt/pdk). On a fresh machine:

    bash .ci/run        # installs what is missing, then runs make check
    make check          # tcltest cases, make, the characterisation checks, signoff run, the review decks, then the pending list

`make` alone draws every cell into build/gds and build/lef, extracts each with `signoff extract`, characterises them into build/lib and writes build/verilog. `make review` runs the second-review decks of doc/design_review.rst on the extracted ant_gp_2 and prints what they show, which gates nothing. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the pending list is empty the run ends SIGNOFF OPEN, which means that everything that fails is listed in signoff/pending with its reason.
