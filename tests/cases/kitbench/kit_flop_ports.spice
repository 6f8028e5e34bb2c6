* A stand-in for the extracted kit flop with its ports in the LEF's order
.subckt sky130_fd_sc_hs__sdfxtp_1 D Q SCD SCE CLK VGND VNB VPB VPWR
X0 VGND CLK Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends sky130_fd_sc_hs__sdfxtp_1
