* Written by tests/cases/lvs/write_cases.py from views/cdl/ifl_sdfq_1.cdl
.subckt ifl_sdfq_1 CLK D SCD SCE VGND VNB VPB VPWR Q
X0 a_29_52# CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X1 a_29_52# CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 a_125_52# a_29_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X3 a_125_52# a_29_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X4 a_221_52# SCE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 a_221_52# SCE VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X6 a_317_52# SCE a_413_52# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 a_413_52# SCD VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 a_509_52# a_221_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 a_317_52# D a_509_52# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 a_317_52# a_221_52# a_605_52# VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X11 a_605_52# SCD VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X12 a_701_52# SCE VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X13 a_317_52# D a_701_52# VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X14 a_797_52# a_317_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 a_797_52# a_317_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X16 a_893_52# a_29_52# a_797_52# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X17 a_893_52# a_125_52# a_797_52# VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X18 a_989_52# a_893_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X19 a_989_52# a_893_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X20 a_1085_52# a_989_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 a_893_52# a_125_52# a_1085_52# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X22 a_1181_52# a_989_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 a_893_52# a_29_52# a_1181_52# VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X24 a_1277_52# a_125_52# a_989_52# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X25 a_1277_52# a_29_52# a_989_52# VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X26 a_1373_52# a_1277_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X27 a_1373_52# a_1277_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X28 a_1469_52# a_1373_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X29 a_1277_52# a_29_52# a_1469_52# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X30 a_1565_52# a_1373_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X31 a_1277_52# a_125_52# a_1565_52# VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X32 Q a_1277_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X33 Q a_1277_52# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X34 Q a_1277_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=0.15
X35 Q a_1277_52# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=0.15
.ends

.subckt ifl_chain
Xflop0 CLK D[0] SCD SCE VGND VGND VPWR VPWR Q[0] ifl_sdfq_1
Xflop1 CLK D[1] Q[0] SCE VGND VGND VPWR VPWR Q[1] ifl_sdfq_1
Xflop2 CLK D[2] Q[1] SCE VGND VGND VPWR VPWR Q[2] ifl_sdfq_1
Xflop3 CLK D[3] Q[2] SCE VGND VGND VPWR VPWR Q[3] ifl_sdfq_1
.ends
