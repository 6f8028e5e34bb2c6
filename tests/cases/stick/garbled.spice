.SUBCKT ifl_inv_1 A VGND VNB VPB VPWR Y
xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
this line is not spice
xinv_p Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ENDS
