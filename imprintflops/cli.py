import argparse
import sys


def worker_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count}: at least one worker is needed")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imprintflops")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="compare a stick diagram with its schematic")
    check.add_argument("cell")
    check.add_argument("--root", default=".")

    draw = commands.add_parser("draw", help="draw a cell as a Magic .mag")
    draw.add_argument("cell")
    draw.add_argument("--root", default=".")
    draw.add_argument("--search", type=int, metavar="SEEDS",
                      help="route with seeds 1 to SEEDS and report each, writing nothing")

    access = commands.add_parser("access", help="count the access points of a cell's pins in OpenROAD")
    access.add_argument("cell")
    access.add_argument("--root", default=".")
    access.add_argument("--lef", action="append", metavar="FILE",
                        help="a LEF to read after the technology LEF, repeatable "
                             "(default: build/lef/site.lef and build/lef/CELL.lef)")
    access.add_argument("--macro", help="the LEF macro to place (default: CELL)")

    block = commands.add_parser("block", help="check a routed block's final database in OpenROAD")
    block.add_argument("database", help="a .odb, or a .def read with the LEFs")
    block.add_argument("--root", default=".")
    block.add_argument("--lef", action="append", metavar="FILE",
                       help="a LEF to read after the technology LEF for a .def, repeatable "
                            "(default: the platform's cells, build/lef/site.lef and build/lef/*.lef)")

    char = commands.add_parser("char", help="characterise a cell on its extracted netlist at the corners of the limits")
    char.add_argument("cell", help="the cell whose logic is characterised")
    char.add_argument("--corner", action="append", metavar="NAME", help="a corner of the limits file, repeatable")
    char.add_argument("--workers", type=worker_count,
                      help="worker processes, one or more (default: the cores this process may use)")
    char.add_argument("--netlist", metavar="PATH",
                      help="a netlist of the same function (default: build/extracted/CELL.spice)")
    char.add_argument("--subcircuit", metavar="NAME",
                      help="the subcircuit of the netlist to characterise (default: CELL)")
    char.add_argument("--results", default="build/char", metavar="DIR",
                      help="folder of CORNER/SUBCIRCUIT.json and the run folders (default: build/char)")

    kitnetlist = commands.add_parser("kitnetlist", help="extract sky130_fd_sc_hs__sdfxtp_1 from the platform GDS "
                                                        "with the port order of the kit's Liberty")
    kitnetlist.add_argument("output", help="the netlist to write")

    size = commands.add_parser("size", help="draw, extract and simulate a flop family's sizing candidates and "
                                            "write the chosen widths to cells/FAMILY/sizing.toml")
    size.add_argument("family")
    size.add_argument("--workers", type=worker_count, help="worker processes (default: the cores this process may use)")
    size.add_argument("--runs", metavar="DIR", help="folder of the candidates and decks (default: build/size/FAMILY)")
    size.add_argument("--neighbours", action="store_true",
                      help="run the committed point's nearest neighbours, scaled from the build's extraction, "
                           "against it, and fail if one wins by the rule")

    lvsread = commands.add_parser("lvsread", help="read a netgen LVS report and print its counts and one class")
    lvsread.add_argument("report")
    lvsread.add_argument("--layout", type=int, choices=(1, 2),
                         help="which circuit of the report is the layout (required)")

    commands.add_parser("compare", help="compare ifl_sdfq_1 with sky130_fd_sc_hs__sdfxtp_1 and write doc/comparison.rst")

    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        from imprintflops import check as module
    elif arguments.command == "draw":
        from imprintflops import draw as module
    elif arguments.command == "access":
        from imprintflops import access as module
    elif arguments.command == "char":
        from imprintflops import char as module
    elif arguments.command == "compare":
        from imprintflops import compare as module
    elif arguments.command == "size":
        from imprintflops import size as module
    elif arguments.command == "lvsread":
        from imprintflops import lvsread as module
    elif arguments.command == "kitnetlist":
        from imprintflops import kitnetlist as module
    else:
        from imprintflops import block as module
    return module.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
