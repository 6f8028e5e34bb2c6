# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_sdfq_1"
schematic_top = "ifl_sdfq_1"
about = "Q shorted to slave_n, which puts out_n beside slv_n and out_p beside slv_p, so each pair merges"
class = ["short"]
layout_devices = 32
layout_nets = 25
schematic_devices = 34
schematic_nets = 26
