* ocpla__ant_or4_2: X = A | B | C | D, evaluated while CLK is high
* The stage keeps the node names of the ANT stage (A dynamic, F foot, K
* feedback, J between the output switches) inside its own subcircuit, clear
* of the pin A; the delay pair makes CLKD at the top.

* N block D0 | D1 | D2 | D3, four devices from A to F
.SUBCKT ocpla__ant_or4_2_stage CLK CLKD D0 D1 D2 D3 X VGND VNB VPB VPWR
*.PININFO CLK:I CLKD:I D0:I D1:I D2:I D3:I X:O VGND:B VNB:B VPB:B VPWR:B
MP1 A CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MP2 X A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MP3 K A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN2 K A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.3 l=0.15
MN4 X CLK J VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.3 l=0.15
MN5 J CLKD K VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.3 l=0.15
MN3 A K F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNA A D0 F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.6 l=0.15
MNB F D1 A VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.6 l=0.15
MNC A D2 F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.6 l=0.15
MND F D3 A VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.6 l=0.15
.ENDS ocpla__ant_or4_2_stage

.SUBCKT ocpla__ant_or4_2 A B C CLK D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I CLK:I D:I VGND:B VNB:B VPB:B VPWR:B X:O
XS CLK CLKD A B C D X VGND VNB VPB VPWR ocpla__ant_or4_2_stage
MPD1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND1 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.22
MPD2 CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND2 CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
.ENDS ocpla__ant_or4_2
