* pair.spice with its inner net renamed, its devices reordered, one drain and
* source exchanged, and its capacitance in other pieces of the same total
.subckt ifl_case A VGND VNB VPB VPWR Y
X0 Y a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 Y a_10_20# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 a_10_20# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 VPWR A a_10_20# VPB sky130_fd_pr__pfet_01v8 ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
C0 A VGND 0.4f
C1 a_10_20# VNB 0.2e-15
.ends ifl_case
