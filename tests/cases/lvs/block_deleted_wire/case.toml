# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_chain"
schematic_top = "ifl_chain"
about = "a block of four flops with the scan wire from Q[1] to the third flop cut"
class = ["open"]
layout_devices = 4
layout_nets = 14
schematic_devices = 4
schematic_nets = 13
