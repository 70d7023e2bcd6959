# ocpla

ocpla is a small SKY130 cell library of all-N-transistor (ANT) dynamic cells and the static cells around them, and, when it is complete, an 8-bit pipelined carry-lookahead adder macro tiled from those cells. It is meant for designers whose adder synthesised from sky130_fd_sc_hd is too slow. The adder follows "Power-Aware Design of An 8-Bit Pipelining ANT-Based CLA Using Data Transition Detection" (Section 2), re-sized for sky130A at 1.8 V.

Every cell is drawn by a Magic Tcl script on one template of 5.44 um rows (`ocpla_site`, 0.46 um by 5.44 um), with met1 rails 0.96 um wide on the top and bottom edges, nwell over the top half and pins on li1 at site-grid x. N devices are sky130_fd_pr__nfet_01v8_lvt and P devices sky130_fd_pr__pfet_01v8. Taps are separate cells, placed at most 28 um apart.

## Cells

| Cell | Function | Pins | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- |
| ocpla__tap | nwell to VPWR, substrate to VGND | VPWR, VGND | 0.92 x 5.44 | 5.00 |
| ocpla__inv_4 | Y = !A | A, Y, VPWR, VGND, VPB, VNB | 1.84 x 5.44 | 10.01 |
| ocpla__ant_gp_2 | P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high | A, A_N, B, B_N, CLK, P_N, G_N, VPWR, VGND, VPB, VNB | 11.04 x 5.44 | 60.06 |

Areas are the lvs figures of `signoff run signoff/ocpla.toml` (run of 2026-12-19). ant_gp_2 is two ANT stages. Each output follows the N-block while CLK is high and holds while CLK is low, so it is a latch open on CLK high. The inputs come as both rails (A and A_N, B and B_N), which must be complementary and change only while CLK is low. The rest of the plan (more cells, Liberty, benches, the routed block and the macro) is listed in signoff/pending.

## Layout

| Path | Holds |
| --- | --- |
| tcl/ocpla/ | drawing package: template, devices, contacts, pins, the ANT stage |
| layout/CELL.tcl | one Magic script per cell |
| cdl/CELL.cdl | schematics, written apart from the layout |
| verilog/CELL.v | behavioural models |
| lef/ | LEF of the site and of each cell, copied from build/lef by `make lef-update` and compared with the rebuilt ones |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | tcltest cases, second-review decks (tests/cases) and planted fault patches (tests/faults) |
| doc/ | design review table and the macro description |

## Build and test

The project needs the `signoff` command of the chip machine, with Magic 8.3, Netgen, KLayout and ngspice on PATH and the sky130A kit under PDK_ROOT (default /opt/pdk). On a fresh machine:

    bash .ci/run        # installs what is missing, then runs make check
    make check          # tcltest cases, make, signoff run, the review decks, then the pending list

`make` alone draws every cell into build/gds and build/lef. `make review` runs the second-review decks of doc/design_review.rst on the extracted ant_gp_2 and prints what they show, which gates nothing. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the pending list is empty the run ends SIGNOFF OPEN, which means that everything that fails is listed in signoff/pending with its reason.
