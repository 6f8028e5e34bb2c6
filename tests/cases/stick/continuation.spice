* Keywords in any case, parameters split over continuation lines
.subckt ifl_inv_1 A VGND VNB
+ VPB VPWR Y
Xinv_n Y A VGND VNB sky130_fd_pr__special_nfet_01v8
+ W=360m
* a comment between continuation lines
+ L = 0.15 ad='int((nf+1)/2) * W/nf * 0.29'
xinv_p Y A VPWR VPB
+ SKY130_FD_PR__PFET_01V8 w=0.42 l=0.15 mult=1 m=3
.ends ifl_inv_1
.end
