# ==========================================================================
#  test_vectors_central.py : vectors_central.sp against its own transient
# ==========================================================================
import concurrent.futures
import importlib.util
import itertools
import os
import re

import numpy
import pytest

from char import spice

from benchdecks import figures, header

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "vectors_central.sp")
GENERATOR = os.path.join(ROOT, "bench", "vectors_central.py")
EXTRACTED = os.path.join(ROOT, "build", "extracted")

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
OPERATING_CORNER = "tt_025C_1v80"

# Outputs as the bench names them
CELLS = {"d3l22_1": "y_d3l22", "th22_1": "y_th22", "xnor2_1": "y_xnor2",
         "d3l34_1": "y_d3l34", "d3l34w22_1": "y_d3l34w22"}

# Walk timing, as in the bench
STEP = 5e-9
STEPS = 65
SQUARE_STEPS = 9
BEFORE_EDGE = 100e-12

# Inputs of the two walks
SQUARE_INPUTS = ("a", "b")
CUBE_INPUTS = ("a4", "b4", "c4", "d4")

# Checks
FLAT_FROM = 2e-9
FLAT = 1e-3
RAIL = 0.01
TOLERANCE = 0.01

SQUARE = {((0, 0), (0, 1)), ((0, 1), (0, 0)), ((0, 0), (1, 0)), ((1, 0), (0, 0)),
          ((0, 1), (1, 1)), ((1, 1), (0, 1)), ((1, 0), (1, 1)), ((1, 1), (1, 0))}


def neighbours(vector):
    return [vector[:bit] + (1 - vector[bit],) + vector[bit + 1:] for bit in range(len(vector))]


CUBE = {(vector, other) for vector in itertools.product((0, 1), repeat=4) for other in neighbours(vector)}

# D3L gates: inputs and function
GATES = {"d3l22": (SQUARE_INPUTS, lambda a, b: a & b),
         "d3l34": (CUBE_INPUTS, lambda a, b, c, d: int(a + b + c + d >= 3)),
         "d3l34w22": (CUBE_INPUTS, lambda a, b, c, d: (a & b) | ((a | b) & (c | d)))}
RELEASE = re.compile(rf"release_({'|'.join(sorted(GATES, key=len, reverse=True))})_([01]+)_(start|from_[01]+)")


def zeros(gate):
    inputs, function = GATES[gate]
    return [vector for vector in itertools.product((0, 1), repeat=len(inputs)) if not function(*vector)]


def bits(vector):
    return "".join(map(str, vector))


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------

def netlists():
    """Extracted netlists of the bench's cells; a missing or stale one fails."""
    paths = []
    for cell in CELLS:
        path = os.path.join(EXTRACTED, f"{cell}.spice")
        if not os.path.exists(path):
            pytest.fail(f"{path}: no extracted {cell}; run signoff extract signoff/d3l.toml {cell}")
        for source in (os.path.join(ROOT, "cells", cell, f"{cell}.cdl"),
                       os.path.join(ROOT, "build", "gds", f"{cell}.gds")):
            if os.path.exists(source) and os.path.getmtime(path) < os.path.getmtime(source):
                pytest.fail(f"{path}: older than {source}; extract {cell} again")
        paths.append(path)
    return paths


def levels():
    """The bench's measured levels: name, share vector and time."""
    with open(BENCH) as handle:
        found = re.findall(r"^meas tran (\w+)\s+find (\w+)\s+at=([\d.]+)n\s*$", handle.read(), re.M)
    if not found:
        pytest.fail(f"{BENCH}: no measured levels")
    return [(name, share, float(time) * 1e-9) for name, share, time in found]


def step_of(time):
    step = round((time + BEFORE_EDGE) / STEP) - 1
    assert abs((step + 1) * STEP - BEFORE_EDGE - time) < 1e-15, \
        f"a level is read at {time:g} s, not {BEFORE_EDGE:g} s before an edge"
    return step


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def bench_deck(name, cells, folder):
    """The bench with the kit and cells after its title line, and its transient written out."""
    with open(BENCH) as handle:
        title, _, body = handle.read().partition("\n")
    if body.count("\n.endc") != 1:
        pytest.fail(f"{BENCH}: not exactly one .endc")
    if len(re.findall(r"^tran ", body, re.M)) != 1:
        pytest.fail(f"{BENCH}: not exactly one tran")

    # The runner takes a log without the closing 'done' as cut short, and
    # only quit prints it, so quit is added as the last control line.
    nets = ["vdd", *SQUARE_INPUTS, *CUBE_INPUTS, *CELLS.values()]
    saved = " ".join(f"v({net})" for net in nets)
    body = re.sub(r"^(tran .*)$", rf"\1\nwrite vectors.raw {saved}", body, flags=re.M)
    body = body.replace("\n.endc", "\nquit\n.endc")
    path = os.path.join(folder, "vectors.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title] + header(name, cells) + [body]))
    return path


def operating_deck(cells, folder):
    """Each D3L gate at each vector where Y = 0, th22_1 in each held state."""
    lines = ["vectors_op: the step-2 cells at their settled vectors"] + header(OPERATING_CORNER, cells)
    lines.append("Vsupply vdd 0 {vdd}")
    rails = {0: "0", 1: "vdd"}
    for gate in GATES:
        for vector in zeros(gate):
            inputs = " ".join(rails[bit] for bit in vector)
            lines.append(f"X{gate}_{bits(vector)} {inputs} 0 0 vdd vdd y_{gate}_{bits(vector)} {gate}_1")
    nodesets = []
    for a, b in ((0, 1), (1, 0)):
        for held, level in (("low", "0"), ("high", "{vdd}")):
            lines.append(f"Xth22_{a}{b}_{held} {rails[a]} {rails[b]} 0 0 vdd vdd y_th22_{a}{b}_{held} th22_1")
            nodesets.append(f"v(y_th22_{a}{b}_{held})={level}")
    lines += [".nodeset " + " ".join(nodesets),
              ".control",
              "set num_threads=1",
              "op",
              "write vectors_op.raw all",
              "quit",
              ".endc",
              ".end"]
    path = os.path.join(folder, "vectors_op.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return netlists()


@pytest.fixture(scope="module")
def folders(cells, tmp_path_factory):
    """Both corners and the operating points, run side by side with one thread each."""
    decks = {}
    for corner in CORNERS:
        folder = str(tmp_path_factory.mktemp(f"vectors_{corner}"))
        decks[corner] = (bench_deck(corner, cells, folder), folder)
    folder = str(tmp_path_factory.mktemp("vectors_op"))
    decks["op"] = (operating_deck(cells, folder), folder)
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        logs = {name: pool.submit(spice.run, deck, folder) for name, (deck, folder) in decks.items()}
        return {name: (logs[name].result(), folder) for name, (_, folder) in decks.items()}


@pytest.fixture(scope="module", params=CORNERS)
def run(request, folders):
    log, folder = folders[request.param]
    path = os.path.join(folder, "vectors.raw")
    vectors = spice.read_raw(path)
    time = spice.vector(vectors, "time", path)
    assert abs(time[-1] - STEPS * STEP) < 1e-15, f"{path}: ends at {time[-1]:g} s"
    nets = ["vdd", *SQUARE_INPUTS, *CUBE_INPUTS, *CELLS.values()]
    waves = {net: spice.vector(vectors, f"v({net})", path) for net in nets}
    return {"corner": request.param, "figures": figures(log), "time": time, "waves": waves,
            "vdd": waves["vdd"][-1]}


@pytest.fixture(scope="module")
def operating(folders):
    path = os.path.join(folders["op"][1], "vectors_op.raw")
    vectors = spice.read_raw(path)
    vdd = spice.vector(vectors, "v(vdd)", path)[0]
    found = {}
    for gate in GATES:
        for vector in zeros(gate):
            found[f"{gate}_{bits(vector)}"] = spice.vector(vectors, f"v(y_{gate}_{bits(vector)})", path)[0] / vdd
    for a, b in ((0, 1), (1, 0)):
        low = spice.vector(vectors, f"v(y_th22_{a}{b}_low)", path)[0]
        high = spice.vector(vectors, f"v(y_th22_{a}{b}_high)", path)[0]
        found[f"th22_{a}{b}_low"] = (vdd - low) / vdd
        found[f"th22_{a}{b}_high"] = high / vdd
    return found


def at(run, net, time):
    return numpy.interp(time, run["time"], run["waves"][net]) / run["vdd"]


def walk(run, inputs):
    """The input vector of each step, read where the bench reads its levels."""
    vectors = []
    for step in range(STEPS):
        time = (step + 1) * STEP - BEFORE_EDGE
        vector = []
        for net in inputs:
            share = at(run, net, time)
            assert min(share, abs(1 - share)) < RAIL, f"{net} at {share:.4f} of vdd in step {step}"
            vector.append(round(share))
        vectors.append(tuple(vector))
    return vectors


# --------------------------------------------------------------------------
#  The walks
# --------------------------------------------------------------------------

def test_square_takes_every_edge_once(run):
    vectors = walk(run, SQUARE_INPUTS)
    edges = list(zip(vectors[:SQUARE_STEPS], vectors[1:SQUARE_STEPS]))
    assert vectors[0] == (0, 0)
    assert sorted(edges) == sorted(SQUARE), f"{run['corner']}: walk {vectors[:SQUARE_STEPS]}"
    assert set(vectors[SQUARE_STEPS:]) == {(0, 0)}, f"{run['corner']}: A B move after the square"


def test_cube_takes_every_edge_once(run):
    vectors = walk(run, CUBE_INPUTS)
    edges = list(zip(vectors, vectors[1:]))
    assert vectors[0] == (0, 0, 0, 0)
    assert sorted(edges) == sorted(CUBE), f"{run['corner']}: walk {vectors}"


def test_outputs_follow_their_functions(run):
    held = 0
    square, cube = walk(run, SQUARE_INPUTS), walk(run, CUBE_INPUTS)
    for step, ((a, b), quad) in enumerate(zip(square, cube)):
        if a == b:
            held = a
        expected = {"d3l22_1": GATES["d3l22"][1](a, b), "th22_1": held, "xnor2_1": int(a == b),
                    "d3l34_1": GATES["d3l34"][1](*quad), "d3l34w22_1": GATES["d3l34w22"][1](*quad)}
        time = (step + 1) * STEP - BEFORE_EDGE
        for cell, net in CELLS.items():
            share = at(run, net, time)
            assert abs(share - expected[cell]) < RAIL, \
                f"{run['corner']}: {cell} at {share:.4f} of vdd in step {step} ({a}{b} {bits(quad)})"


def test_levels_are_flat_before_each_edge(run):
    time = run["time"]
    for step in range(STEPS):
        window = (time >= step * STEP + FLAT_FROM) & (time <= (step + 1) * STEP - BEFORE_EDGE)
        for cell, net in CELLS.items():
            wave = run["waves"][net][window] / run["vdd"]
            assert wave.max() - wave.min() < FLAT, \
                f"{run['corner']}: {cell} moves {wave.max() - wave.min():.2e} of vdd late in step {step}"


# --------------------------------------------------------------------------
#  The levels
# --------------------------------------------------------------------------

def test_levels_are_named_by_their_steps(run):
    walks = {inputs: walk(run, inputs) for inputs in (SQUARE_INPUTS, CUBE_INPUTS)}
    named = {gate: set() for gate in GATES} | {"hold": set()}
    for name, share, time in levels():
        step = step_of(time)
        if name.startswith("release_"):
            match = RELEASE.fullmatch(name)
            assert match, f"{name} names no gate, vector and origin"
            gate, vector, origin = match.groups()
            vectors = walks[GATES[gate][0]]
            expected = "start" if step == 0 else "from_" + bits(vectors[step - 1])
            assert share == f"share_{gate}"
            assert (vector, origin) == (bits(vectors[step]), expected), \
                f"{name} reads step {step}, {bits(vectors[step])} {expected}"
            named[gate].add(step)
        else:
            vectors = walks[SQUARE_INPUTS]
            vector = bits(vectors[step])
            held = "high" if vectors[step - 1] == (1, 1) else "low"
            assert share == f"{held}_th22"
            assert name == f"hold_{vector}_{held}", f"{name} reads step {step}, {vector} held {held}"
            named["hold"].add(step)
    for gate, (inputs, function) in GATES.items():
        steps = SQUARE_STEPS if inputs == SQUARE_INPUTS else STEPS
        assert named[gate] == {step for step, vector in enumerate(walks[inputs][:steps]) if not function(*vector)}
    assert named["hold"] == {step for step, (a, b) in enumerate(walks[SQUARE_INPUTS][:SQUARE_STEPS]) if a != b}


def test_every_release_is_entered_from_every_neighbour(run):
    walks = {inputs: walk(run, inputs) for inputs in (SQUARE_INPUTS, CUBE_INPUTS)}
    entered = {gate: set() for gate in GATES}
    for name, share, time in levels():
        step = step_of(time)
        match = RELEASE.fullmatch(name)
        if match and step > 0:
            vectors = walks[GATES[match[1]][0]]
            entered[match[1]].add((vectors[step - 1], vectors[step]))
    for gate in GATES:
        wanted = {(other, vector) for vector in zeros(gate) for other in neighbours(vector)}
        assert entered[gate] == wanted, f"{run['corner']}: {gate}_1 never read after {sorted(wanted - entered[gate])}"


def test_figures_read_the_transient(run):
    for name, share, time in levels():
        if share.startswith("share_"):
            expected = at(run, "y_" + share.removeprefix("share_"), time)
        elif share == "high_th22":
            expected = at(run, "y_th22", time)
        else:
            expected = 1 - at(run, "y_th22", time)
        assert name in run["figures"], f"{run['corner']}: the bench printed no {name}"
        assert abs(run["figures"][name] - expected) < 1e-6, \
            f"{run['corner']}: {name} = {run['figures'][name]:g}, the transient {expected:g}"


def test_figures_digest_the_levels(run):
    found = run["figures"]
    names = [name for name, _, _ in levels()]
    for figure in ("release_worst_frac", "hold_worst_frac"):
        assert figure in found, f"{run['corner']}: the bench printed no {figure}"
    release = max(found[name] for name in names if name.startswith("release_"))
    hold = min(found[name] for name in names if name.startswith("hold_"))
    assert found["release_worst_frac"] == pytest.approx(release, rel=1e-4, abs=1e-12)
    assert found["hold_worst_frac"] == pytest.approx(hold, rel=1e-4)


# --------------------------------------------------------------------------
#  Operating points against the transient
# --------------------------------------------------------------------------

@pytest.mark.parametrize("run", [OPERATING_CORNER], indirect=True)
def test_release_matches_operating_point(run, operating):
    worst = 0
    for name, share, time in levels():
        match = RELEASE.fullmatch(name)
        if not match:
            continue
        point = operating[f"{match[1]}_{match[2]}"]
        worst = max(worst, point)
        assert abs(run["figures"][name] - point) <= TOLERANCE, \
            f"{name} = {run['figures'][name]:g}, the operating point {point:g}"
    assert abs(run["figures"]["release_worst_frac"] - worst) <= TOLERANCE


@pytest.mark.parametrize("run", [OPERATING_CORNER], indirect=True)
def test_hold_matches_operating_point(run, operating):
    for name, share, time in levels():
        if not name.startswith("hold_"):
            continue
        point = operating["th22_" + name.partition("_")[2]]
        assert abs(run["figures"][name] - point) <= TOLERANCE, \
            f"{name} = {run['figures'][name]:g}, the operating point {point:g}"


# --------------------------------------------------------------------------
#  The deck and missing inputs
# --------------------------------------------------------------------------

def test_deck_is_generated():
    spec = importlib.util.spec_from_file_location("vectors_central", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    with open(BENCH) as handle:
        assert handle.read() == generator.deck(), f"{BENCH}: run {GENERATOR} again"


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="no such model library"):
        header(OPERATING_CORNER, [])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "EXTRACTED", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="no extracted d3l22_1"):
        netlists()


@pytest.mark.parametrize("missing", ["d3l34_1", "d3l34w22_1"])
def test_missing_four_input_netlist_fails(monkeypatch, tmp_path, missing):
    for cell in CELLS:
        if cell != missing:
            (tmp_path / f"{cell}.spice").write_text("")
    monkeypatch.setitem(globals(), "EXTRACTED", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"no extracted {missing}"):
        netlists()
