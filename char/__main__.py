# ==========================================================================
#  __main__.py : command line of char
# ==========================================================================
import argparse
import json
import os
import sys
import tomllib

from . import cell as cells
from . import characterise, datasheet, expr, liberty, measure, specify, spice, state

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ERRORS = (characterise.CharError, cells.CellError, liberty.LibertyError, measure.MeasureError,
          spice.SpiceError, specify.SpecifyError, datasheet.DatasheetError, state.StateError, expr.ExprError,
          OSError, tomllib.TOMLDecodeError)


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def setup():
    return load_toml(os.path.join(ROOT, "char", "library.toml"))


def corners(config):
    """Corners of a sign-off configuration and the files it includes, by name."""
    found = {}

    def walk(path):
        data = load_toml(os.path.join(ROOT, path))
        if "include" in data:
            walk(data["include"])
        for corner in data.get("corner", []):
            found.setdefault(corner["name"], {}).update(corner)

    walk(config)
    for name, corner in found.items():
        missing = {"process", "vdd", "temp"} - set(corner)
        if missing:
            raise characterise.CharError(f"{config}: corner {name} has no {', '.join(sorted(missing))}")
    return found


def corner_of(config, name):
    known = corners(config)
    if name not in known:
        raise characterise.CharError(f"{config}: no corner {name}; it has {', '.join(known)}")
    return known[name]


def command_cell(arguments):
    corner = corner_of(arguments.config, arguments.corner)
    folder = arguments.run or os.path.join(ROOT, "build", "char", "run", arguments.corner, arguments.cell)
    done = characterise.run(arguments.cell, corner, setup(), ROOT, folder, step_ps=arguments.step_ps)
    text = liberty.library(arguments.cell, corner, setup_grid(done["cell"]), [done["tables"]],
                           f"char (python3 -m char cell {arguments.cell} {arguments.corner})")
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(arguments.out + ".tmp", arguments.out)
    with open(os.path.splitext(arguments.out)[0] + ".json", "w") as handle:
        json.dump(done["stats"], handle, indent=1)
    stats = done["stats"]
    print(f"char: {arguments.cell} {arguments.corner}: {stats['points']} points in {stats['transients']} "
          f"transients, {stats['analysis_s']:.1f} s of analysis, {stats['wall_s']:.1f} s")


def setup_grid(cell):
    data = setup()
    return {"slews": cell["grid"]["slews"], "loads": cell["grid"]["loads"],
            "slew_low": data["thresholds"]["slew_low"], "slew_high": data["thresholds"]["slew_high"]}


def command_merge(arguments):
    corner = corner_of(arguments.config, arguments.corner)
    data = setup()
    grid = {"slews": data["grid"]["slews"], "loads": data["grid"]["loads"],
            "slew_low": data["thresholds"]["slew_low"], "slew_high": data["thresholds"]["slew_high"]}
    text = liberty.merge(arguments.name, corner, grid, arguments.cells,
                         f"char (python3 -m char merge) from {len(arguments.cells)} per-cell files")
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w") as handle:
        handle.write(text)


def command_specify(arguments):
    named = setup()["named"]
    path = os.path.join(ROOT, "cells", arguments.cell, arguments.cell + ".v")
    with open(path) as handle:
        text = handle.read()
    new_block = specify.block(arguments.cell, arguments.lib[0], arguments.lib[1:], named["slew"], named["load"])
    updated = specify.apply(text, new_block)
    if arguments.write:
        if updated != text:
            with open(path, "w") as handle:
                handle.write(updated)
        return 0
    if updated != text:
        print(f"char: {path}: specify block differs from {arguments.lib[0]}; run make specify", file=sys.stderr)
        return 1
    return 0


def command_datasheet(arguments):
    text = datasheet.write(arguments.cell, ROOT, setup())
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w") as handle:
        handle.write(text)


def command_bench(arguments):
    """Characterise cells at every corner in a pool, and print time and memory."""
    import concurrent.futures
    import subprocess
    import time

    jobs = []
    for cell in arguments.cells:
        config = "signoff/hdref.toml" if cell.startswith("sky130_") else "signoff/d3l.toml"
        for corner in corners(config):
            jobs.append((cell, corner, config))
    folder = os.path.join(ROOT, "build", "bench-char")

    def one(job):
        cell, corner, config = job
        out = os.path.join(folder, corner, cell + ".lib")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        started = time.monotonic()
        process = subprocess.Popen([sys.executable, "-m", "char", "cell", cell, corner, "--config", config,
                                    "--out", out, "--run", os.path.join(folder, "run", corner, cell)],
                                   cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE)
        _, status, usage = os.wait4(process.pid, 0)
        errors = process.stderr.read().decode(errors="replace").strip()
        process.returncode = os.waitstatus_to_exitcode(status)
        if process.returncode != 0:
            raise characterise.CharError(f"{cell} {corner}: {errors}")
        with open(os.path.splitext(out)[0] + ".json") as handle:
            stats = json.load(handle)
        # wait4 counts the job's ngspice too, which it has waited for
        return dict(stats, job_s=time.monotonic() - started, cpu_s=usage.ru_utime + usage.ru_stime,
                    peak_mb=usage.ru_maxrss / 1024)

    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, jobs))
    wall = time.monotonic() - started

    print(f"char bench: {len(jobs)} jobs on {arguments.jobs} workers ({os.cpu_count()} cores)")
    print(f"{'cell':28} {'corner':14} {'points':>6} {'sweeps':>6} {'wall s':>7} {'cpu s':>7} {'spice s':>8} "
          f"{'s/sweep':>8} {'peak MB':>8}")
    for item in results:
        per_sweep = item["analysis_s"] / item["sweeps"] if item["sweeps"] else 0.0
        print(f"{item['cell']:28} {item['corner']:14} {item['points']:6d} {item['sweeps']:6d} "
              f"{item['job_s']:7.1f} {item['cpu_s']:7.1f} {item['analysis_s']:8.1f} {per_sweep:8.2f} "
              f"{item['peak_mb']:8.0f}")
    print(f"char bench: wall {wall:.1f} s, {sum(item['job_s'] for item in results):.1f} s of jobs, "
          f"{sum(item['cpu_s'] for item in results):.1f} CPU s, "
          f"largest job {max(item['peak_mb'] for item in results):.0f} MB, "
          f"at most {arguments.jobs * max(item['peak_mb'] for item in results):.0f} MB at once")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("cell", help="characterise one cell at one corner")
    one.add_argument("cell")
    one.add_argument("corner")
    one.add_argument("--config", default="signoff/d3l.toml")
    one.add_argument("--out", required=True)
    one.add_argument("--run", help="run folder (default build/char/run/CORNER/CELL)")
    one.add_argument("--step-ps", type=float, help="largest transient step (default from library.toml)")
    one.set_defaults(handler=command_cell)

    merge = commands.add_parser("merge", help="merge per-cell Liberty into a library")
    merge.add_argument("cells", nargs="+")
    merge.add_argument("--config", default="signoff/d3l.toml")
    merge.add_argument("--corner", required=True)
    merge.add_argument("--name", required=True)
    merge.add_argument("--out", required=True)
    merge.set_defaults(handler=command_merge)

    verilog = commands.add_parser("specify", help="check or write a Verilog model's specify block")
    verilog.add_argument("cell")
    verilog.add_argument("--lib", nargs="+", required=True, help="typical library first, then the others")
    verilog.add_argument("--write", action="store_true")
    verilog.set_defaults(handler=command_specify)

    sheet = commands.add_parser("datasheet", help="write a cell's datasheet from the committed Liberty")
    sheet.add_argument("cell")
    sheet.add_argument("--out", required=True)
    sheet.set_defaults(handler=command_datasheet)

    bench = commands.add_parser("bench", help="time and memory of characterising cells")
    bench.add_argument("cells", nargs="+")
    bench.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    bench.set_defaults(handler=command_bench)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except ERRORS as error:
        print(f"char: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
