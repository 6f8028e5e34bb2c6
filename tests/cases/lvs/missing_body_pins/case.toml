# Written by tests/cases/lvs/write_cases.py
layout_top = "ifl_chain"
schematic_top = "ifl_chain"
about = "a block of four flops whose netlist leaves each flop's VPB and VNB on a net of its own"
class = ["setup"]
layout_devices = 4
layout_nets = 13
schematic_devices = 4
schematic_nets = 21
