# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "one of the two fingers of out_n missing"
class = ["property"]
layout_devices = 34
layout_nets = 26
schematic_devices = 34
schematic_nets = 26
