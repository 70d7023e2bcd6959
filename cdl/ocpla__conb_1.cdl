* ocpla__conb_1: HI = 1, LO = 0
.SUBCKT ocpla__conb_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
MN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS ocpla__conb_1
