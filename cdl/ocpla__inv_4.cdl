* ocpla__inv_4: Y = !A
.SUBCKT ocpla__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=2 w=1.3 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=1.8 l=0.15
.ENDS ocpla__inv_4
