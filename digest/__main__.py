# ==========================================================================
#  __main__.py : command line of digest
# ==========================================================================
import argparse
import glob
import os
import sys
import tomllib

from char import characterise, spice
from char.__main__ import corner_of

from . import charge, order, strips

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ERRORS = (order.DigestError, strips.StripError, spice.SpiceError, characterise.CharError, OSError,
          tomllib.TOMLDecodeError)


def command_order(arguments):
    corner = corner_of(arguments.config, arguments.corner)
    base = arguments.cell.rsplit("_", 1)[0]
    deck = arguments.deck or os.path.join("bench", "study", f"{base}_order.sp")
    netlists = arguments.netlist or [os.path.join("build", "extracted", f"{arguments.cell}.spice")]
    folder = arguments.run or os.path.join(ROOT, "build", "study", "order")
    results = order.study(deck, netlists, corner, folder, arguments.jobs)
    for path, result in results.items():
        if not isinstance(result, Exception):
            print(order.report(result, f"{base}_order: {path} at {arguments.corner}"))
    if len(netlists) > 1:
        print(order.summary(results, f"{arguments.cell} at {arguments.corner}"))
    failed = [path for path, result in results.items() if isinstance(result, Exception)]
    if len(failed) == 1 and len(netlists) == 1:
        raise results[failed[0]]
    if failed:
        raise order.DigestError(f"{len(failed)} netlists failed: {', '.join(failed)}")


STUDY_CELLS = ["build/extracted/d3l22_1.spice", "build/extracted/xnor2_1.spice", "build/extracted/th33_1.spice"]


def command_and(arguments):
    if arguments.raw:
        result = charge.digest_raw(arguments.raw)
    else:
        corner = corner_of(arguments.config, arguments.corner)
        folder = arguments.run or os.path.join(ROOT, "build", "study", "and", arguments.corner)
        result = charge.run(arguments.deck, arguments.cells, corner, folder)
    print(charge.report(result))


def command_and_study(arguments):
    corner = corner_of(arguments.config, arguments.corner)
    folder = arguments.run or os.path.join(ROOT, "build", "study", "and_study", arguments.corner)
    candidates = sorted(arguments.candidates)
    if not candidates:
        raise charge.DigestError("no candidate netlists")
    results = charge.study(arguments.deck, arguments.cells, candidates, corner, folder, arguments.jobs)
    print(charge.study_table(results, f"{arguments.corner}, cells {' '.join(arguments.cells)}"))
    failed = [name for name, result in results.items() if isinstance(result, Exception)]
    if failed:
        raise charge.DigestError(f"{len(failed)} candidates failed: {', '.join(failed)}")


def command_strips(arguments):
    for path in arguments.files:
        with open(path) as handle:
            text = handle.read()
        if arguments.lines:
            print("\n".join(strips.lines(text)))
        else:
            print(f"{path}: {strips.check(text)} devices as their strips draw them")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m digest")
    commands = parser.add_subparsers(dest="command", required=True)

    study = commands.add_parser("order", help="a D3L gate's supply charge in every order of its inputs")
    study.add_argument("--cell", default="d3l22_1")
    study.add_argument("--deck", help="study deck (default bench/study/BASE_order.sp)")
    study.add_argument("--netlist", nargs="+", help="netlists of the cell (default build/extracted/CELL.spice)")
    study.add_argument("--corner", default="tt_025C_1v80")
    study.add_argument("--config", default="signoff/d3l.toml")
    study.add_argument("--run", help="run folder, one subfolder a netlist and corner (default build/study/order)")
    study.add_argument("-j", "--jobs", type=int, default=1)
    study.set_defaults(handler=command_order)

    single = commands.add_parser("and", help="charge per token of the dual-rail AND, dual and null spacers")
    single.add_argument("--deck", default="bench/study/and_study.sp")
    single.add_argument("--cells", nargs="+", default=STUDY_CELLS + ["bench/study/d3l34w22_staggered.cdl"],
                        help="netlists included after the title")
    single.add_argument("--corner", default="tt_025C_1v80")
    single.add_argument("--config", default="signoff/d3l.toml")
    single.add_argument("--run", help="run folder (default build/study/and/CORNER)")
    single.add_argument("--raw", help="digest this raw file of the deck and run nothing")
    single.set_defaults(handler=command_and)

    rivals = commands.add_parser("and-study", help="the AND deck with each d3l34w22 candidate")
    rivals.add_argument("--deck", default="bench/study/and_study.sp")
    rivals.add_argument("--cells", nargs="+", default=STUDY_CELLS, help="netlists of the other cells")
    rivals.add_argument("--candidates", nargs="+",
                        default=glob.glob(os.path.join("bench", "study", "d3l34w22_*.cdl")))
    rivals.add_argument("--corner", default="tt_025C_1v80")
    rivals.add_argument("--config", default="signoff/d3l.toml")
    rivals.add_argument("--run", help="run folder (default build/study/and_study/CORNER)")
    rivals.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    rivals.set_defaults(handler=command_and_study)

    geometry = commands.add_parser("strips", help="device geometry of a schematic against its strip comments")
    geometry.add_argument("files", nargs="+")
    geometry.add_argument("--lines", action="store_true", help="print the device lines the strips give")
    geometry.set_defaults(handler=command_strips)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except ERRORS as error:
        print(f"digest: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
