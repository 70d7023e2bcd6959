* ocpla__ant_ao21_2: X = G | (P & C), evaluated while CLK is high
* One ANT stage with the node names of the plan: A dynamic, F foot, K feedback,
* J between the output switches, CLKD the clock through the delay pair.
* N block: G in parallel with P in series with C.
.SUBCKT ocpla__ant_ao21_2 C CLK G P VGND VNB VPB VPWR X
*.PININFO C:I CLK:I G:I P:I VGND:B VNB:B VPB:B VPWR:B X:O
MP1 A CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MP2 X A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MP3 K A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
MN2 K A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN4 X CLK J VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN5 J CLKD K VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.35 l=0.15
MN3 A K F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNP A P M VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNC M C F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
MNG A G F VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=1.0 l=0.15
* delay pair
MPD1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND1 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.26
MPD2 CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MND2 CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
.ENDS ocpla__ant_ao21_2
