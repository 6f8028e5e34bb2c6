# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "fbm_n1 missing; its nets still reach fbm_n2, mst_n and the rails"
class = ["device"]
layout_devices = 33
layout_nets = 26
schematic_devices = 34
schematic_nets = 26
