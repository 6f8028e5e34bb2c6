cell = "ifl_scanmux_1"

[[strip]]
type = "nfet"
sequence = ["VGND", "sce_n1", "sce_n", "|", "VGND", "mux_n1", "mux_a", "mux_n2", "mux_b", "mux_n4", "mux_d"]

[[strip]]
type = "pfet"
sequence = ["VPWR", "sce_p1", "sce_n", "|", "VPWR", "mux_p3", "mux_e", "mux_p4", "mux_b", "mux_p2", "mux_c", "mux_p1", "VPWR"]
