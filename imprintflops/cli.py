import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imprintflops")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="compare a stick diagram with its schematic")
    check.add_argument("cell")
    check.add_argument("--root", default=".")

    draw = commands.add_parser("draw", help="draw a cell as a Magic .mag")
    draw.add_argument("cell")
    draw.add_argument("--root", default=".")

    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        from imprintflops import check as module
    else:
        from imprintflops import draw as module
    return module.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
