.SUBCKT ifl_scanmux_1
+ D SCD SCE VGND VNB VPB VPWR mux_b 
* No parameters

xsce_n1
+ sce_n SCE VGND VNB 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1' 

xsce_p1
+ sce_n SCE VPWR VPB 
+ sky130_fd_pr__pfet_01v8
+ w='0.64' l='0.15' nf='1' mult='1' m='1' 

xmux_n1
+ mux_a SCE VGND VNB 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1' 

xmux_n2
+ mux_b SCD mux_a VNB 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1' 

xmux_n3
+ mux_d sce_n VGND VNB 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1' 

xmux_n4
+ mux_b D mux_d VNB 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1' 

xmux_p1
+ mux_c sce_n VPWR VPB 
+ sky130_fd_pr__pfet_01v8
+ w='0.64' l='0.15' nf='1' mult='1' m='1' 

xmux_p2
+ mux_b SCD mux_c VPB 
+ sky130_fd_pr__pfet_01v8
+ w='0.64' l='0.15' nf='1' mult='1' m='1' 

xmux_p3
+ mux_e SCE VPWR VPB 
+ sky130_fd_pr__pfet_01v8
+ w='0.64' l='0.15' nf='1' mult='1' m='1' 

xmux_p4
+ mux_b D mux_e VPB 
+ sky130_fd_pr__pfet_01v8
+ w='0.64' l='0.15' nf='1' mult='1' m='1' 

.ENDS
