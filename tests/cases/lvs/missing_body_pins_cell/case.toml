# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "the cell against a schematic without VPB and VNB, its bodies on VPWR and VGND"
class = ["setup"]
layout_devices = 34
layout_nets = 26
schematic_devices = 34
schematic_nets = 24
