# ==========================================================================
#  test_vectors_central.py : vectors_central.sp against its own transient
# ==========================================================================
import os
import re

import pytest

from benchdecks import (BEFORE_EDGE, OPERATING_CORNER, RAIL, STEP, TOLERANCE, VECTOR_CORNERS, assert_flat, at, bits,
                        cube_edges, generator, header, levels, netlists, operating_points, step_of, transient, walk,
                        releases_circuit, release_outputs, run_bench, unread_neighbours, assert_releases_match)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "vectors_central.sp")
GENERATOR = os.path.join(ROOT, "bench", "vectors_central.py")
EXTRACTED = os.path.join(ROOT, "build", "extracted")

# Outputs as the bench names them
CELLS = {"d3l22_1": "y_d3l22", "th22_1": "y_th22", "xnor2_1": "y_xnor2",
         "d3l34_1": "y_d3l34", "d3l34w22_1": "y_d3l34w22"}

# Walks: inputs and steps
SQUARE_INPUTS = ("a", "b")
CUBE_INPUTS = ("a4", "b4", "c4", "d4")
STEPS = 65
SQUARE_STEPS = 9

SQUARE = cube_edges(2)
CUBE = cube_edges(4)

# D3L gates: inputs and function
GATES = {"d3l22": (SQUARE_INPUTS, lambda a, b: a & b),
         "d3l34": (CUBE_INPUTS, lambda a, b, c, d: int(a + b + c + d >= 3)),
         "d3l34w22": (CUBE_INPUTS, lambda a, b, c, d: (a & b) | ((a | b) & (c | d)))}
RELEASE = re.compile(rf"release_({'|'.join(sorted(GATES, key=len, reverse=True))})_([01]+)_(start|from_[01]+)")


def operating_circuit():
    """Each D3L gate at each vector where Y = 0, th22_1 in each held state."""
    lines = releases_circuit(GATES)
    rails = {0: "0", 1: "vdd"}
    nodesets = []
    for a, b in ((0, 1), (1, 0)):
        for held, level in (("low", "0"), ("high", "{vdd}")):
            lines.append(f"Xth22_{a}{b}_{held} {rails[a]} {rails[b]} 0 0 vdd vdd y_th22_{a}{b}_{held} th22_1")
            nodesets.append(f"v(y_th22_{a}{b}_{held})={level}")
    return lines + [".nodeset " + " ".join(nodesets)]


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------

NETS = [*SQUARE_INPUTS, *CUBE_INPUTS, *CELLS.values()]


@pytest.fixture(scope="module")
def cells():
    return netlists(EXTRACTED, CELLS)


@pytest.fixture(scope="module")
def folders(cells, tmp_path_factory):
    """Both corners and the operating points: log and raw file of each."""
    return run_bench(BENCH, cells, NETS, "vectors_op: the step-2 cells at their settled vectors", operating_circuit(),
                     tmp_path_factory)


@pytest.fixture(scope="module", params=VECTOR_CORNERS)
def run(request, folders):
    log, raw = folders[request.param]
    return transient(request.param, log, raw, NETS, STEPS)


@pytest.fixture(scope="module")
def operating(folders):
    outputs = release_outputs(GATES)
    outputs += [f"y_th22_{a}{b}_{held}" for a, b in ((0, 1), (1, 0)) for held in ("low", "high")]
    points = operating_points(folders["op"][1], outputs)
    found = {net.removeprefix("y_"): share for net, share in points.items()}
    for name in [name for name in found if name.endswith("_low")]:
        found[name] = 1 - found[name]
    return found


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
    assert_flat(run, CELLS)


# --------------------------------------------------------------------------
#  The levels
# --------------------------------------------------------------------------

def test_levels_are_named_by_their_steps(run):
    walks = {inputs: walk(run, inputs) for inputs in (SQUARE_INPUTS, CUBE_INPUTS)}
    named = {gate: set() for gate in GATES} | {"hold": set()}
    for name, share, time in levels(BENCH):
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
    for gate, missing in unread_neighbours(run, BENCH, GATES, RELEASE).items():
        assert not missing, f"{run['corner']}: {gate}_1 never read after {missing}"


def test_figures_read_the_transient(run):
    for name, share, time in levels(BENCH):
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
    names = [name for name, _, _ in levels(BENCH)]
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
    assert_releases_match(run, operating, BENCH, RELEASE)


@pytest.mark.parametrize("run", [OPERATING_CORNER], indirect=True)
def test_hold_matches_operating_point(run, operating):
    for name, share, time in levels(BENCH):
        if not name.startswith("hold_"):
            continue
        point = operating["th22_" + name.partition("_")[2]]
        assert abs(run["figures"][name] - point) <= TOLERANCE, \
            f"{name} = {run['figures'][name]:g}, the operating point {point:g}"


# --------------------------------------------------------------------------
#  The deck and missing inputs
# --------------------------------------------------------------------------

def test_deck_is_generated():
    with open(BENCH) as handle:
        assert handle.read() == generator(GENERATOR).deck(), f"{BENCH}: run {GENERATOR} again"


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="no such model library"):
        header(OPERATING_CORNER, [])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no extracted d3l22_1"):
        netlists(str(tmp_path), CELLS)


@pytest.mark.parametrize("missing", ["d3l34_1", "d3l34w22_1"])
def test_missing_four_input_netlist_fails(tmp_path, missing):
    for cell in CELLS:
        if cell != missing:
            (tmp_path / f"{cell}.spice").write_text("")
    with pytest.raises(pytest.fail.Exception, match=f"no extracted {missing}"):
        netlists(str(tmp_path), CELLS)
