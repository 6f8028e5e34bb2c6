* an inverter in the form that signoff extract writes, with the p device in two fingers
.subckt ifl_inv_9 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0693 ps=0.75 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0924 pd=0.89 as=0.1456 ps=1.64 w=0.56 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.1456 pd=1.64 as=0.0924 ps=0.89 w=0.56 l=0.15
Cw0 A Y 1.2e-16
Cw1 Y VGND 2.5e-16
.ends
