* ifl_sdfq_1 with parameters after its ports
.subckt ifl_sdfq_1 CLK D SCD SCE VGND
+ VNB VPB VPWR Q params: wn=0.42
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends ifl_sdfq_1
