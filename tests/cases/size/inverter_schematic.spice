* an inverter schematic in the form that cells/write_schematic.py writes
.SUBCKT ifl_inv_9
+ A VGND VNB VPB VPWR Y
xinv_n
+ Y A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1'

xinv_p
+ Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8
+ w='1.12' l='0.15' nf='1' mult='1' m='1'

.ENDS
