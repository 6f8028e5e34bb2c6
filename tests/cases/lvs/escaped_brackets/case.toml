# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_chain"
schematic_top = "ifl_chain"
about = "a block of four flops with D[0] in the layout and D\\[0\\] in the schematic"
class = ["setup"]
layout_devices = 4
layout_nets = 13
schematic_devices = 4
schematic_nets = 13
