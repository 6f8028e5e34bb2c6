# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "the cell against its CDL view, nfet_01v8 against sky130_fd_pr__nfet_01v8"
class = ["setup"]
layout_devices = 34
schematic_devices = 34
