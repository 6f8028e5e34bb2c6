* pair.spice without devices
.subckt ifl_case A VGND VNB VPB VPWR Y
C0 A VGND 0.1f
C1 mid VNB 0.2f
C2 Y VPWR 0.3f
C3 A mid 0
.ends ifl_case
