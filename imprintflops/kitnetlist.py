import sys

from imprintflops import kitbench
from imprintflops.access import AccessError
from imprintflops.extract import ExtractError


def main(arguments):
    try:
        ports = kitbench.kit_ports()
        netlist = kitbench.extract_kit(ports, arguments.output)
    except (kitbench.BenchError, AccessError, ExtractError) as error:
        print(f"imprintflops kitnetlist: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {kitbench.KIT_CELL} with {len(netlist.devices)} devices and "
          f"{netlist.capacitance() * 1e15:.2f} fF, ports {' '.join(ports)} from the sky130hs tt Liberty")
    return 0
