# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "VGND strapped to VPWR; Magic then drops the VGND port, as its extraction of the strapped cell does"
class = ["short"]
layout_devices = 34
layout_nets = 25
schematic_devices = 34
schematic_nets = 26
