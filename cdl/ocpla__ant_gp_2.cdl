* ocpla__ant_gp_2: two ANT stages on dual-rail inputs
* P_N = !(A ^ B) and G_N = !(A & B), evaluated while CLK is high.
* Each stage keeps the node names of the ANT stage: A dynamic, F foot, K feedback,
* J between the output switches.  One delay pair gives both stages CLKD.

* stage P_N: N block (D0 & D1) | (D0N & D1N)
.SUBCKT ocpla__ant_gp_2_xnor CLK CLKD D0 D0N D1 D1N X VGND VNB VPB VPWR
*.PININFO CLK:I CLKD:I D0:I D0N:I D1:I D1N:I X:O VGND:B VNB:B VPB:B VPWR:B
MP1 A CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MP2 X A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.2 l=0.15
MP3 K A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN2 K A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN4 X CLK J VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN5 J CLKD K VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN3 A K F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNA A D0 M1 VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNB M1 D1 F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNBN F D1N M2 VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNAN M2 D0N A VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
.ENDS ocpla__ant_gp_2_xnor

* stage G_N: N block D0N | D1N
.SUBCKT ocpla__ant_gp_2_nand CLK CLKD D0N D1N X VGND VNB VPB VPWR
*.PININFO CLK:I CLKD:I D0N:I D1N:I X:O VGND:B VNB:B VPB:B VPWR:B
MP1 A CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MP2 X A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.2 l=0.15
MP3 K A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN2 K A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN4 X CLK J VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN5 J CLKD K VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN3 A K F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNAN A D0N F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNBN A D1N F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
.ENDS ocpla__ant_gp_2_nand

.SUBCKT ocpla__ant_gp_2 A A_N B B_N CLK G_N P_N VGND VNB VPB VPWR
*.PININFO A:I A_N:I B:I B_N:I CLK:I G_N:O P_N:O VGND:B VNB:B VPB:B VPWR:B
XP CLK CLKD A A_N B B_N P_N VGND VNB VPB VPWR ocpla__ant_gp_2_xnor
XG CLK CLKD A_N B_N G_N VGND VNB VPB VPWR ocpla__ant_gp_2_nand
* delay pair shared by both stages
MPD1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND1 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MPD2 CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND2 CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
.ENDS ocpla__ant_gp_2
