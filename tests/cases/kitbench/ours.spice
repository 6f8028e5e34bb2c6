* A stand-in for signoff's netlist of ifl_sdfq_1: its ports, and one inverter
.subckt ifl_sdfq_1 CLK D SCD SCE VGND VNB VPB VPWR Q
X0 VGND CLK Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR CLK Q VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends ifl_sdfq_1
