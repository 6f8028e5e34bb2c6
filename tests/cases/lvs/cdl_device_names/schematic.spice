* Written by tests/cases/lvs/write_cases.py from views/cdl/ifl_sdfq_1.cdl
.subckt ifl_sdfq_1 CLK D SCD SCE VGND VNB VPB VPWR Q
Mclk_n1 clk_n CLK VGND VNB nfet_01v8 w=0.55 l=0.15
Mclk_p1 clk_n CLK VPWR VPB pfet_01v8 w=0.84 l=0.15
Mclk_n2 clk_p clk_n VGND VNB nfet_01v8 w=0.55 l=0.15
Mclk_p2 clk_p clk_n VPWR VPB pfet_01v8 w=0.84 l=0.15
Msce_n1 sce_n SCE VGND VNB nfet_01v8 w=0.42 l=0.15
Msce_p1 sce_n SCE VPWR VPB pfet_01v8 w=0.64 l=0.15
Mmux_n1 mux_b SCE mux_a VNB nfet_01v8 w=0.42 l=0.15
Mmux_n2 mux_a SCD VGND VNB nfet_01v8 w=0.42 l=0.15
Mmux_n3 mux_d sce_n VGND VNB nfet_01v8 w=0.42 l=0.15
Mmux_n4 mux_b D mux_d VNB nfet_01v8 w=0.42 l=0.15
Mmux_p1 mux_b sce_n mux_c VPB pfet_01v8 w=0.64 l=0.15
Mmux_p2 mux_c SCD VPWR VPB pfet_01v8 w=0.64 l=0.15
Mmux_p3 mux_e SCE VPWR VPB pfet_01v8 w=0.64 l=0.15
Mmux_p4 mux_b D mux_e VPB pfet_01v8 w=0.64 l=0.15
Mdin_n mux_o mux_b VGND VNB nfet_01v8 w=0.42 l=0.15
Mdin_p mux_o mux_b VPWR VPB pfet_01v8 w=0.64 l=0.15
Mtgm_n master clk_n mux_o VNB nfet_01v8 w=0.42 l=0.15
Mtgm_p master clk_p mux_o VPB pfet_01v8 w=0.42 l=0.15
Mmst_n master_n master VGND VNB nfet_01v8 w=0.55 l=0.15
Mmst_p master_n master VPWR VPB pfet_01v8 w=0.84 l=0.15
Mfbm_n1 fbm_a master_n VGND VNB nfet_01v8 w=0.42 l=0.15
Mfbm_n2 master clk_p fbm_a VNB nfet_01v8 w=0.42 l=0.15
Mfbm_p1 fbm_b master_n VPWR VPB pfet_01v8 w=0.42 l=0.15
Mfbm_p2 master clk_n fbm_b VPB pfet_01v8 w=0.42 l=0.15
Mtgs_n slave clk_p master_n VNB nfet_01v8 w=0.42 l=0.15
Mtgs_p slave clk_n master_n VPB pfet_01v8 w=0.64 l=0.15
Mslv_n slave_n slave VGND VNB nfet_01v8 w=0.42 l=0.15
Mslv_p slave_n slave VPWR VPB pfet_01v8 w=0.64 l=0.15
Mfbs_n1 fbs_a slave_n VGND VNB nfet_01v8 w=0.42 l=0.15
Mfbs_n2 slave clk_n fbs_a VNB nfet_01v8 w=0.42 l=0.15
Mfbs_p1 fbs_b slave_n VPWR VPB pfet_01v8 w=0.42 l=0.15
Mfbs_p2 slave clk_p fbs_b VPB pfet_01v8 w=0.42 l=0.15
Mout_n Q slave VGND VNB nfet_01v8 w=1.1 l=0.15
Mout_p Q slave VPWR VPB pfet_01v8 w=1.46 l=0.15
.ends
