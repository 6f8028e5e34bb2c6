* Written by tests/cases/lvs/write_cases.py from views/cdl/ifl_sdfq_1.cdl
.subckt ifl_sdfq_1 CLK D SCD SCE VGND VNB VPB VPWR Q
Xclk_n1 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
Xclk_p1 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xclk_n2 clk_p clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
Xclk_p2 clk_p clk_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsce_n1 sce_n SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsce_p1 sce_n SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xmux_n1 mux_b SCE mux_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmux_n2 mux_a SCD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmux_n3 mux_d sce_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmux_n4 mux_b D mux_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmux_p1 mux_b sce_n mux_c VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xmux_p2 mux_c SCD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xmux_p3 mux_e SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xmux_p4 mux_b D mux_e VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xdin_n mux_o mux_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdin_p mux_o mux_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xtgm_n master clk_n mux_o VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_p master clk_p mux_o VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmst_n master_n master VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
Xmst_p master_n master VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xfbm_n1 fbm_a master_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfbm_n2 master clk_p fbm_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfbm_p1 fbm_b master_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xfbm_p2 master clk_n fbm_b VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xtgs_n slave clk_p master_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_p slave clk_n master_n VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xslv_n slave_n slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslv_p slave_n slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Xfbs_n1 fbs_a slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfbs_n2 slave clk_n fbs_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfbs_p1 fbs_b slave_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xfbs_p2 slave clk_p fbs_b VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xout_n Q slave VGND VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
Xout_p Q slave VPWR VPB sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
.ends

.subckt ifl_chain CLK SCE SCD D[0] D[1] D[2] D[3] Q[0] Q[1] Q[2] Q[3] VGND VPWR
Xflop0 CLK D[0] SCD SCE VGND VGND VPWR VPWR Q[0] ifl_sdfq_1
Xflop1 CLK D[1] Q[0] SCE VGND VGND VPWR VPWR Q[1] ifl_sdfq_1
Xflop2 CLK D[2] Q[1] SCE VGND VGND VPWR VPWR Q[2] ifl_sdfq_1
Xflop3 CLK D[3] Q[2] SCE VGND VGND VPWR VPWR Q[3] ifl_sdfq_1
.ends
