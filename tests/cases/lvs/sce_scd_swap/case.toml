# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "the gates of mux_n1 (SCE) and mux_n2 (SCD) swapped in the scan mux stack"
class = ["swap"]
layout_devices = 34
layout_nets = 26
schematic_devices = 34
schematic_nets = 26
