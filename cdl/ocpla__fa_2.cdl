* ocpla__fa_2: mirror full adder, COUT = maj(A, B, CIN), SUM = A ^ B ^ CIN
.SUBCKT ocpla__fa_2 A B CIN COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I CIN:I COUT:O SUM:O VGND:B VNB:B VPB:B VPWR:B
* carry: con = !(A&B | CIN&(A|B))
MNC0 x A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MNC1 x B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MNC2 con CIN x VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MNC3 con B m VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MNC4 m A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MPC0 xp A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
MPC1 xp B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
MPC2 con CIN xp VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
MPC3 con B mp VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
MPC4 mp A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
* sum: sn = !(A&B&CIN | con&(A|B|CIN))
MNS0 z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MNS1 z B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MNS2 z CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MNS3 sn con z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MNS4 sn CIN p VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MNS5 p B q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MNS6 q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MPS0 zp A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPS1 zp B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPS2 zp CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPS3 sn con zp VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPS4 sn CIN pp VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPS5 pp B qp VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPS6 qp A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* outputs
MNO0 SUM sn VGND VNB sky130_fd_pr__nfet_01v8_lvt m=2 w=0.84 l=0.15
MPO0 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=1.0 l=0.15
MNO1 COUT con VGND VNB sky130_fd_pr__nfet_01v8_lvt m=2 w=0.84 l=0.15
MPO1 COUT con VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=1.0 l=0.15
.ENDS ocpla__fa_2
