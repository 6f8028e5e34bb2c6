# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "the drain of din_p cut from mux_o, the rest of mux_o intact"
class = ["open"]
layout_devices = 34
layout_nets = 27
schematic_devices = 34
schematic_nets = 26
