* A stand-in for the extracted kit flop: its ports, and one inverter
.subckt sky130_fd_sc_hs__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
X0 VGND CLK Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 VPWR CLK Q VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
C0 CLK VGND 0.1f
.ends sky130_fd_sc_hs__sdfxtp_1
