# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_chain"
schematic_top = "ifl_chain"
about = "a block of four flops whose layout top has no ports, as Magic extracts a GDS with text labels only"
class = ["setup"]
layout_devices = 4
layout_nets = 13
schematic_devices = 4
schematic_nets = 13
