* ocpla__ant_xor2_2: X = A ^ B on dual-rail inputs, evaluated while CLK is high
* The stage keeps the node names of the ANT stage (A dynamic, F foot, K
* feedback, J between the output switches) inside its own subcircuit, clear
* of the pin A; the delay pair makes CLKD at the top.

* N block (D0 & D1N) | (D0N & D1)
.SUBCKT ocpla__ant_xor2_2_stage CLK CLKD D0 D0N D1 D1N X VGND VNB VPB VPWR
*.PININFO CLK:I CLKD:I D0:I D0N:I D1:I D1N:I X:O VGND:B VNB:B VPB:B VPWR:B
MP1 A CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MP2 X A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MP3 K A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN2 K A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN4 X CLK J VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN5 J CLKD K VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN3 A K F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNA A D0 M1 VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNBN M1 D1N F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNB F D1 M2 VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNAN M2 D0N A VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
.ENDS ocpla__ant_xor2_2_stage

.SUBCKT ocpla__ant_xor2_2 A A_N B B_N CLK VGND VNB VPB VPWR X
*.PININFO A:I A_N:I B:I B_N:I CLK:I VGND:B VNB:B VPB:B VPWR:B X:O
XS CLK CLKD A A_N B B_N X VGND VNB VPB VPWR ocpla__ant_xor2_2_stage
MPD1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND1 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.24
MPD2 CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND2 CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
.ENDS ocpla__ant_xor2_2
