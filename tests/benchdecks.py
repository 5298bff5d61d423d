# ==========================================================================
#  benchdecks.py : corners, decks, runs and walks of the bench tests
# ==========================================================================
import concurrent.futures
import importlib.util
import itertools
import os
import re
import tomllib
import warnings

import numpy
import pytest

from char import spice, state

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "d3l.limits.toml")


def corner(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    pytest.fail(f"{LIMITS}: no corner {name}")


def header(name, cells):
    """Models, cells, temperature and vdd of a corner, for after a deck's title line."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    models = os.path.join(kit, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(models):
        pytest.fail(f"{models}: no such model library")
    point = corner(name)
    return ([f".lib \"{models}\" {point['process']}"]
            + [f".include \"{cell}\"" for cell in cells]
            + [f".temp {point['temp']}", f".param vdd={point['vdd']}"])


def figures(log):
    """Every 'name = number' line of a log, echoed or measured; a line without a number fails."""
    found = {}
    # ngspice pads a measure's name to 20 characters, so a longer one meets its '=' without a space.
    for name, value in re.findall(r"^(\w+)\s*=\s*(.*?)\s*$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pytest.fail(f"'{name} = {value}' is not a number")
    return found


# --------------------------------------------------------------------------
#  Vector benches
# --------------------------------------------------------------------------

VECTOR_CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
OPERATING_CORNER = "tt_025C_1v80"

# Walk timing, as in the benches
STEP = 5e-9
BEFORE_EDGE = 100e-12

# Checks
FLAT_FROM = 2e-9
FLAT = 1e-3
RAIL = 0.01
TOLERANCE = 0.01


def neighbours(vector):
    return [vector[:bit] + (1 - vector[bit],) + vector[bit + 1:] for bit in range(len(vector))]


def cube_edges(width):
    return {(vector, other) for vector in itertools.product((0, 1), repeat=width) for other in neighbours(vector)}


def zeros(function, width):
    return [vector for vector in itertools.product((0, 1), repeat=width) if not function(*vector)]


def bits(vector):
    return "".join(map(str, vector))


def netlists(folder, cells):
    """Extracted netlists of a bench's cells; a missing or stale one fails."""
    paths = []
    for cell in cells:
        path = os.path.join(folder, f"{cell}.spice")
        if not os.path.exists(path):
            pytest.fail(f"{path}: no extracted {cell}; run signoff extract signoff/d3l.toml {cell}")
        for source in (os.path.join(ROOT, "cells", cell, f"{cell}.cdl"),
                       os.path.join(ROOT, "build", "gds", f"{cell}.gds")):
            if os.path.exists(source) and os.path.getmtime(path) < os.path.getmtime(source):
                pytest.fail(f"{path}: older than {source}; extract {cell} again")
        paths.append(path)
    return paths


def netlists_or_schematics(folder, cells, layouts=None, schematics=None):
    """Extracted netlists of a bench's cells, or the schematic of a cell that has no layout yet.

    A cell with a layout needs its fresh extracted netlist, as netlists() asks. Each schematic used
    in place of one is named in a warning, so that the run says it was not the extracted cell."""
    layouts = layouts or os.path.join(ROOT, "build", "gds")
    schematics = schematics or os.path.join(ROOT, "cells")
    paths, drawn, undrawn = [], [], []
    for cell in cells:
        extracted = os.path.join(folder, f"{cell}.spice")
        if os.path.exists(extracted) or os.path.exists(os.path.join(layouts, f"{cell}.gds")):
            drawn.append(cell)
            continue
        schematic = os.path.join(schematics, cell, f"{cell}.cdl")
        if not os.path.exists(schematic):
            pytest.fail(f"{cell}: neither an extracted netlist in {folder} nor a schematic {schematic}")
        undrawn.append(cell)
        paths.append(schematic)
    if undrawn:
        warnings.warn(f"run on the schematics of {', '.join(undrawn)}, which have no layout yet")
    return netlists(folder, drawn) + paths


def levels(bench):
    """A bench's measured levels: name, share vector and time."""
    with open(bench) as handle:
        found = re.findall(r"^meas tran (\w+)\s+find (\w+)\s+at=([\d.]+)n\s*$", handle.read(), re.M)
    if not found:
        pytest.fail(f"{bench}: no measured levels")
    return [(name, share, float(time) * 1e-9) for name, share, time in found]


def step_of(time):
    step = round((time + BEFORE_EDGE) / STEP) - 1
    assert abs((step + 1) * STEP - BEFORE_EDGE - time) < 1e-15, \
        f"a level is read at {time:g} s, not {BEFORE_EDGE:g} s before an edge"
    return step


def bench_deck(bench, name, cells, folder, nets):
    """A bench with the kit and cells after its title line, and its transient written out: deck and raw file."""
    with open(bench) as handle:
        title, _, body = handle.read().partition("\n")
    if body.count("\n.endc") != 1:
        pytest.fail(f"{bench}: not exactly one .endc")
    if len(re.findall(r"^tran ", body, re.M)) != 1:
        pytest.fail(f"{bench}: not exactly one tran")

    # The runner takes a log without the closing 'done' as cut short, and
    # only quit prints it, so quit is added as the last control line.
    base = os.path.splitext(os.path.basename(bench))[0]
    saved = " ".join(f"v({net})" for net in nets)
    body = re.sub(r"^(tran .*)$", rf"\1\nwrite {base}.raw {saved}", body, flags=re.M)
    body = body.replace("\n.endc", "\nquit\n.endc")
    path = os.path.join(folder, f"{base}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title] + header(name, cells) + [body]))
    return path, os.path.join(folder, f"{base}.raw")


def operating_deck(title, cells, circuit, folder):
    """Cells at their settled vectors at the operating corner, every node written out."""
    lines = [title] + header(OPERATING_CORNER, cells) + ["Vsupply vdd 0 {vdd}"] + circuit
    lines += [".control",
              "set num_threads=1",
              "op",
              "write operating.raw all",
              "quit",
              ".endc",
              ".end"]
    path = os.path.join(folder, "operating.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, os.path.join(folder, "operating.raw")


def run_all(decks):
    """Decks run two at a time, one thread each: name to log."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        logs = {name: pool.submit(spice.run, deck, os.path.dirname(deck)) for name, deck in decks.items()}
        return {name: log.result() for name, log in logs.items()}


def transient(corner_name, log, raw, nets, steps):
    """A bench's run: its figures and the waves of its nets, which must reach the last step."""
    vectors = spice.read_raw(raw)
    time = spice.vector(vectors, "time", raw)
    assert abs(time[-1] - steps * STEP) < 1e-15, f"{raw}: ends at {time[-1]:g} s"
    waves = {net: spice.vector(vectors, f"v({net})", raw) for net in ["vdd", *nets]}
    return {"corner": corner_name, "figures": figures(log), "time": time, "waves": waves,
            "vdd": waves["vdd"][-1], "steps": steps}


def operating_points(raw, outputs):
    """Each output's operating point as a share of vdd."""
    vectors = spice.read_raw(raw)
    vdd = spice.vector(vectors, "v(vdd)", raw)[0]
    return {net: spice.vector(vectors, f"v({net})", raw)[0] / vdd for net in outputs}


def at(run, net, time):
    return numpy.interp(time, run["time"], run["waves"][net]) / run["vdd"]


def walk(run, inputs):
    """The input vector of each step, read where the bench reads its levels."""
    vectors = []
    for step in range(run["steps"]):
        time = (step + 1) * STEP - BEFORE_EDGE
        vector = []
        for net in inputs:
            share = at(run, net, time)
            assert min(share, abs(1 - share)) < RAIL, f"{net} at {share:.4f} of vdd in step {step}"
            vector.append(round(share))
        vectors.append(tuple(vector))
    return vectors


def assert_flat(run, outputs):
    """Every output flat from FLAT_FROM after each edge to where its level is read."""
    time = run["time"]
    for step in range(run["steps"]):
        window = (time >= step * STEP + FLAT_FROM) & (time <= (step + 1) * STEP - BEFORE_EDGE)
        for cell, net in outputs.items():
            wave = run["waves"][net][window] / run["vdd"]
            assert wave.max() - wave.min() < FLAT, \
                f"{run['corner']}: {cell} moves {wave.max() - wave.min():.2e} of vdd late in step {step}"


def generator(path):
    """A deck generator loaded from its file."""
    spec = importlib.util.spec_from_file_location(os.path.splitext(os.path.basename(path))[0], path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def releases_circuit(gates):
    """Each D3L gate at each vector where Y = 0, inputs tied to the rails; gates maps name to (inputs, function)."""
    rails = {0: "0", 1: "vdd"}
    lines = []
    for gate, (inputs, function) in gates.items():
        for vector in zeros(function, len(inputs)):
            lines.append(f"X{gate}_{bits(vector)} {' '.join(rails[bit] for bit in vector)} 0 0 vdd vdd "
                         f"y_{gate}_{bits(vector)} {gate}_1")
    return lines


def release_outputs(gates):
    return [f"y_{gate}_{bits(vector)}" for gate, (inputs, function) in gates.items()
            for vector in zeros(function, len(inputs))]


def run_bench(bench, cells, nets, title, circuit, tmp_path_factory):
    """A vector bench at both corners and its cells' operating points: name to (log, raw file)."""
    base = os.path.splitext(os.path.basename(bench))[0]
    decks, raws = {}, {}
    for corner in VECTOR_CORNERS:
        folder = str(tmp_path_factory.mktemp(f"{base}_{corner}"))
        decks[corner], raws[corner] = bench_deck(bench, corner, cells, folder, ["vdd", *nets])
    folder = str(tmp_path_factory.mktemp(f"{base}_op"))
    decks["op"], raws["op"] = operating_deck(title, cells, circuit, folder)
    logs = run_all(decks)
    return {name: (logs[name], raws[name]) for name in decks}


def unread_neighbours(run, bench, gates, pattern):
    """For each gate, the (neighbour, vector) entries at a zero vector that no release level reads."""
    walks = {inputs: walk(run, inputs) for inputs, _ in gates.values()}
    entered = {gate: set() for gate in gates}
    for name, share, time in levels(bench):
        step = step_of(time)
        match = pattern.fullmatch(name)
        if match and step > 0:
            vectors = walks[gates[match[1]][0]]
            entered[match[1]].add((vectors[step - 1], vectors[step]))
    missing = {}
    for gate, (inputs, function) in gates.items():
        wanted = {(other, vector) for vector in zeros(function, len(inputs)) for other in neighbours(vector)}
        missing[gate] = sorted(wanted - entered[gate])
    return missing


def assert_releases_match(run, operating, bench, pattern):
    """Every release level and release_worst_frac within TOLERANCE of the operating points."""
    worst = 0
    for name, share, time in levels(bench):
        match = pattern.fullmatch(name)
        if not match:
            continue
        point = operating[f"{match[1]}_{match[2]}"]
        worst = max(worst, point)
        assert abs(run["figures"][name] - point) <= TOLERANCE, \
            f"{name} = {run['figures'][name]:g}, the operating point {point:g}"
    assert abs(run["figures"]["release_worst_frac"] - worst) <= TOLERANCE


# --------------------------------------------------------------------------
#  Cells with state
# --------------------------------------------------------------------------

def statetable(cell):
    """A cell's statetable from its char.toml with RST held low, and the output of each node."""
    path = os.path.join(ROOT, "cells", cell, "char.toml")
    with open(path, "rb") as handle:
        description = tomllib.load(handle)
    entry = dict(description["statetable"])
    names = entry["inputs"].split()
    if "RST" in names:
        place = names.index("RST")
        rows = []
        for row in entry["table"]:
            given, held, following = row.split(":")
            given = given.split()
            if given[place] != "H":
                rows.append(" ".join(given[:place] + given[place + 1:]) + " :" + held + ":" + following)
        entry = {**entry, "inputs": " ".join(names[:place] + names[place + 1:]), "table": rows}
    table = state.read(entry, entry["inputs"].split())
    outputs = {node: pin for pin, function in description["function"].items() for node in table["nodes"]
               if function.strip() == node}
    assert len(outputs) == len(table["nodes"]), f"{path}: a node drives no output of its own"
    return table, outputs


def states_along(cell, vectors):
    """Each output's level at each vector of a walk, which must start where every node is set."""
    table, outputs = statetable(cell)
    starts = dict(state.starts(table, table["inputs"]))
    assert vectors[0] in starts, f"{cell}: the walk starts at {bits(vectors[0])}, which sets no node"
    nodes, found = starts[vectors[0]], []
    for vector in vectors:
        nodes = state.settle(table, dict(zip(table["inputs"], vector)), nodes)
        found.append({outputs[node]: level for node, level in zip(table["nodes"], nodes)})
    return found


def subcircuit_pins(cell):
    """Pins of a cell's schematic in order; a missing schematic fails."""
    path = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    if not os.path.exists(path):
        pytest.fail(f"{path}: no schematic of {cell} yet")
    with open(path) as handle:
        found = re.findall(rf"^\.SUBCKT\s+{cell}\s+(.*)$", handle.read(), re.M | re.I)
    assert len(found) == 1, f"{path}: not exactly one .SUBCKT {cell}"
    return found[0].split()


# --------------------------------------------------------------------------
#  Hold benches
# --------------------------------------------------------------------------

def operating_point_deck(bench, corner_name, cells, folder):
    """An .op bench with the kit and cells placed after its title line, ending in quit: the deck's path."""
    with open(bench) as handle:
        title, _, body = handle.read().partition("\n")
    if body.count("\n.endc") != 1:
        pytest.fail(f"{bench}: not exactly one .endc")

    # The runner takes a log without the closing 'done' as cut short, and
    # only quit prints it, so quit is added as the last control line.
    body = body.replace("\n.endc", "\nquit\n.endc")
    path = os.path.join(folder, "hold_op.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title] + header(corner_name, cells) + [body]))
    return path


def held_levels(raw, outputs, edge, end):
    """Each held output's share of its rail at the edge and at the end of a hold transient.

    outputs maps a copy's name to its net and whether it holds the high rail."""
    vectors = spice.read_raw(raw)
    time = spice.vector(vectors, "time", raw)
    assert abs(time[-1] - end) < 1e-12, f"{raw}: ends at {time[-1]:g} s"
    vdd = spice.vector(vectors, "v(vdd)", raw)[-1]
    found = {}
    for name, (net, high) in outputs.items():
        wave = spice.vector(vectors, f"v({net})", raw)
        shares = [level / vdd if high else (vdd - level) / vdd for level in (numpy.interp(edge, time, wave), wave[-1])]
        found[name] = dict(zip(("start", "end"), shares))
    return found
