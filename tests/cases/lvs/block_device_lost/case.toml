# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_chain"
schematic_top = "ifl_chain"
about = "a block of four flops whose layout flop lacks fbm_n1; netgen flattens the unmatched flop"
class = ["device"]
layout_devices = 132
layout_nets = 81
schematic_devices = 136
schematic_nets = 81
