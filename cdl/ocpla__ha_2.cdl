* ocpla__ha_2: COUT = A & B, SUM = A ^ B
.SUBCKT ocpla__ha_2 A B COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I COUT:O SUM:O VGND:B VNB:B VPB:B VPWR:B
* CN = !(A & B)
MN1 CN A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MP1 CN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 CN B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* SN = !((A | B) & CN)
MN3 SN CN n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MP3 SN CN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP4 n3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP5 SN A n3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* outputs
MN6 COUT CN VGND VNB sky130_fd_pr__nfet_01v8_lvt m=2 w=0.65 l=0.15
MP6 COUT CN VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=1.0 l=0.15
MN7 SUM SN VGND VNB sky130_fd_pr__nfet_01v8_lvt m=2 w=0.65 l=0.15
MP7 SUM SN VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=1.0 l=0.15
.ENDS ocpla__ha_2
