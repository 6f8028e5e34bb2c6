cell = "ifl_scanmux_1"

[[strip]
type = "nfet"
sequence = ["VGND", "mux_n1", "mux_a"
