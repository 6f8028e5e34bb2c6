# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_chain"
schematic_top = "ifl_chain"
about = "the block without layout ports, with VGND strapped to VPWR as well"
class = ["setup"]
layout_devices = 4
layout_nets = 12
schematic_devices = 4
schematic_nets = 13
