* ifl_sdfq_1 whose last continuation line lacks Q
.subckt ifl_sdfq_1 CLK D SCD SCE
+ VGND VNB
+ VPB VPWR
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ifl_sdfq_1
