.subckt ifl_sdfq_1 CLK ÿş D SCD
€ SCE VGND VNB VPB VPWR Q
.ends
