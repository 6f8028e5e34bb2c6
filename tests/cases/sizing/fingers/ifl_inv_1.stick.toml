cell = "ifl_inv_1"

[[strip]]
type = "nfet"
sequence = ["|", "VGND", "inv_n", "VGND"]

[[strip]]
type = "pfet"
sequence = ["|", "VPWR", "inv_p", "VPWR"]
