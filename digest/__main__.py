# ==========================================================================
#  __main__.py : command line of digest
# ==========================================================================
import argparse
import os
import sys
import tomllib

from char import characterise, spice
from char.__main__ import corner_of

from . import order

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ERRORS = (order.DigestError, spice.SpiceError, characterise.CharError, OSError, tomllib.TOMLDecodeError)


def command_order(arguments):
    corner = corner_of(arguments.config, arguments.corner)
    folder = arguments.run or os.path.join(ROOT, "build", "study", "d3l22_order", arguments.corner)
    values = order.run(arguments.deck, arguments.netlist, corner, folder)
    print(order.report(values, f"{arguments.netlist} at {arguments.corner}"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m digest")
    commands = parser.add_subparsers(dest="command", required=True)

    study = commands.add_parser("order", help="d3l22_1's supply charge, A first against B first")
    study.add_argument("--deck", default="bench/study/d3l22_order.sp")
    study.add_argument("--netlist", default="build/extracted/d3l22_1.spice")
    study.add_argument("--corner", default="tt_025C_1v80")
    study.add_argument("--config", default="signoff/d3l.toml")
    study.add_argument("--run", help="run folder (default build/study/d3l22_order/CORNER)")
    study.set_defaults(handler=command_order)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except ERRORS as error:
        print(f"digest: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
