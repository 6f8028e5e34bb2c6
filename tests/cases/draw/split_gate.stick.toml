cell = "ifl_split_1"

[[strip]]
type = "nfet"
sequence = ["VGND", "split_n", "Y"]

[[strip]]
type = "pfet"
sequence = ["VPWR", "split_p", "Y"]
