* ocpla__tap: well and substrate ties, no devices
.SUBCKT ocpla__tap VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS ocpla__tap
