* pair.spice with a resistor, which no extraction of ours writes
.subckt ifl_case A VGND VNB VPB VPWR Y
X0 VGND A mid VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VPWR A mid VPB sky130_fd_pr__pfet_01v8 ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 Y mid VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
C0 A VGND 0.1f
C1 mid VNB 0.2f
C2 Y VPWR 0.3f
R0 A mid 1k
.ends ifl_case
