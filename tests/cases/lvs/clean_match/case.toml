# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "the cell as drawn against its schematic"
class = ["match"]
layout_devices = 34
layout_nets = 26
schematic_devices = 34
schematic_nets = 26
