* CDL with M cards, widths in metres
.SUBCKT ifl_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u m=1
MM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=640n L=150n m=2
.ENDS
