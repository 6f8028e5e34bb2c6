* ifl_sdfq_1 cut in the middle of a device line
.subckt ifl_sdfq_1 CLK D SCD SCE
+ VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pf