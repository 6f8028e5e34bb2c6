* Two levels of instances in the style of the Hdl21 netlister

.SUBCKT ifl_buf_1
+ A VGND VNB VPB VPWR Y 
* No parameters

xx1
+ A Y VGND VNB VPB VPWR 
+ buffer

.ENDS

.SUBCKT buffer
+ a y vgnd vnb vpb vpwr 
* No parameters

xinv1
+ a n vgnd vnb vpb vpwr 
+ inverter

xinv2
+ n y vgnd vnb vpb vpwr 
+ inverter

.ENDS

.SUBCKT inverter
+ i o vgnd vnb vpb vpwr 
* No parameters

xn
+ o i vgnd vnb 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' mult='1' m='1' 

xp
+ o i vpwr vpb 
+ sky130_fd_pr__pfet_01v8
+ w='0.64' l='0.15' nf='2' mult='2' m='1' 

.ENDS
