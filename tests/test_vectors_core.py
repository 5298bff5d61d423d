# ==========================================================================
#  test_vectors_core.py : vectors_core.sp against its own transient
# ==========================================================================
import itertools
import os
import re

import pytest

from benchdecks import (BEFORE_EDGE, OPERATING_CORNER, RAIL, STEP, VECTOR_CORNERS, assert_flat, at, bits, cube_edges,
                        generator, levels, netlists, operating_points, step_of, transient, walk, releases_circuit,
                        release_outputs, run_bench, unread_neighbours, assert_releases_match)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "vectors_core.sp")
GENERATOR = os.path.join(ROOT, "bench", "vectors_core.py")
EXTRACTED = os.path.join(ROOT, "build", "extracted")

# Outputs as the bench names them
CELLS = {"d3l12_1": "y_d3l12", "d3l23_1": "y_d3l23", "th33_1": "y_th33"}

# Walks: inputs, steps and edges
SQUARE_INPUTS = ("a", "b")
CUBE_INPUTS = ("a3", "b3", "c3")
STEPS = 25
WALKS = {SQUARE_INPUTS: (9, cube_edges(2)),
         CUBE_INPUTS: (STEPS, cube_edges(3))}

# D3L gates: inputs and function
GATES = {"d3l12": (SQUARE_INPUTS, lambda a, b: a | b),
         "d3l23": (CUBE_INPUTS, lambda a, b, c: int(a + b + c >= 2))}
RELEASE = re.compile(rf"release_({'|'.join(GATES)})_([01]+)_(start|from_[01]+)")

# Cells with state: inputs
HELD = {"th33": CUBE_INPUTS}
HOLD = re.compile(rf"hold_({'|'.join(HELD)})_([01]+)_(high|low)_from_([01]+)")


def states(vectors):
    """A C-element's output at each step of a walk that starts at all zeros."""
    found, state = [], 0
    for vector in vectors:
        if len(set(vector)) == 1:
            state = vector[0]
        found.append(state)
    return found


def releases_of(bench):
    return [level for level in levels(bench) if RELEASE.fullmatch(level[0])]


def holds_of(bench):
    return [level for level in levels(bench) if HOLD.fullmatch(level[0])]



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
    return run_bench(BENCH, cells, NETS, "vectors_core_op: the step-3 gates at their settled vectors", releases_circuit(GATES),
                     tmp_path_factory)


@pytest.fixture(scope="module", params=VECTOR_CORNERS)
def run(request, folders):
    log, raw = folders[request.param]
    return transient(request.param, log, raw, NETS, STEPS)


@pytest.fixture(scope="module")
def operating(folders):
    outputs = release_outputs(GATES)
    return {net.removeprefix("y_"): share for net, share in operating_points(folders["op"][1], outputs).items()}


# --------------------------------------------------------------------------
#  The walks
# --------------------------------------------------------------------------

@pytest.mark.parametrize("inputs", WALKS, ids=["square", "cube"])
def test_walk_takes_every_edge_once(run, inputs):
    steps, edges = WALKS[inputs]
    vectors = walk(run, inputs)
    start = (0,) * len(inputs)
    assert vectors[0] == start
    assert sorted(zip(vectors[:steps], vectors[1:steps])) == sorted(edges), \
        f"{run['corner']}: walk {vectors[:steps]}"
    assert set(vectors[steps:]) <= {start}, f"{run['corner']}: {' '.join(inputs)} move after the walk"


def test_outputs_follow_their_functions(run):
    walks = {inputs: walk(run, inputs) for inputs in WALKS}
    for step in range(STEPS):
        time = (step + 1) * STEP - BEFORE_EDGE
        for gate, (inputs, function) in GATES.items():
            vector = walks[inputs][step]
            share = at(run, f"y_{gate}", time)
            assert abs(share - function(*vector)) < RAIL, \
                f"{run['corner']}: {gate}_1 at {share:.4f} of vdd in step {step} ({bits(vector)})"
    for cell, inputs in HELD.items():
        for step, state in enumerate(states(walks[inputs][:STEPS])):
            share = at(run, f"y_{cell}", (step + 1) * STEP - BEFORE_EDGE)
            assert abs(share - state) < RAIL, \
                f"{run['corner']}: {cell}_1 at {share:.4f} of vdd in step {step}, where it holds {state}"


def test_levels_are_flat_before_each_edge(run):
    assert_flat(run, CELLS)


# --------------------------------------------------------------------------
#  The levels
# --------------------------------------------------------------------------

def test_levels_are_named_by_their_steps(run):
    walks = {inputs: walk(run, inputs) for inputs in WALKS}
    named = {gate: set() for gate in GATES}
    for name, share, time in releases_of(BENCH):
        step = step_of(time)
        match = RELEASE.fullmatch(name)
        assert match, f"{name} names no gate, vector and origin"
        gate, vector, origin = match.groups()
        vectors = walks[GATES[gate][0]]
        expected = "start" if step == 0 else "from_" + bits(vectors[step - 1])
        assert share == f"share_{gate}"
        assert (vector, origin) == (bits(vectors[step]), expected), \
            f"{name} reads step {step}, {bits(vectors[step])} {expected}"
        named[gate].add(step)
    for gate, (inputs, function) in GATES.items():
        steps = WALKS[inputs][0]
        assert named[gate] == {step for step, vector in enumerate(walks[inputs][:steps]) if not function(*vector)}
    assert len(releases_of(BENCH)) + len(holds_of(BENCH)) == len(levels(BENCH)), "a level names no release or hold"


def test_holds_are_named_by_their_steps(run):
    named = {cell: set() for cell in HELD}
    for name, share, time in holds_of(BENCH):
        step = step_of(time)
        cell, vector, state, origin = HOLD.fullmatch(name).groups()
        vectors = walks_of(run)[HELD[cell]]
        held = states(vectors)[step]
        assert share == f"{state}_{cell}"
        assert (vector, state, origin) == (bits(vectors[step]), ("low", "high")[held], bits(vectors[step - 1])), \
            f"{name} reads step {step}, {bits(vectors[step])} held {held} from {bits(vectors[step - 1])}"
        named[cell].add(step)
    for cell, inputs in HELD.items():
        steps = WALKS[inputs][0]
        assert named[cell] == {step for step, vector in enumerate(walks_of(run)[inputs][:steps]) if len(set(vector)) > 1}


def walks_of(run):
    return {inputs: walk(run, inputs) for inputs in WALKS}


def test_every_release_is_entered_from_every_neighbour(run):
    for gate, missing in unread_neighbours(run, BENCH, GATES, RELEASE).items():
        assert not missing, f"{run['corner']}: {gate}_1 never read after {missing}"


def test_figures_read_the_transient(run):
    for name, share, time in levels(BENCH):
        kind, _, cell = share.partition("_")
        expected = at(run, "y_" + cell, time)
        expected = 1 - expected if kind == "low" else expected
        assert name in run["figures"], f"{run['corner']}: the bench printed no {name}"
        assert abs(run["figures"][name] - expected) < 1e-6, \
            f"{run['corner']}: {name} = {run['figures'][name]:g}, the transient {expected:g}"


def test_figures_digest_the_levels(run):
    found = run["figures"]
    assert "release_worst_frac" in found, f"{run['corner']}: the bench printed no release_worst_frac"
    release = max(found[name] for name, _, _ in releases_of(BENCH))
    assert found["release_worst_frac"] == pytest.approx(release, rel=1e-4, abs=1e-12)
    assert "hold_worst_frac" in found, f"{run['corner']}: the bench printed no hold_worst_frac"
    hold = min(found[name] for name, _, _ in holds_of(BENCH))
    assert found["hold_worst_frac"] == pytest.approx(hold, rel=1e-4, abs=1e-12)


# --------------------------------------------------------------------------
#  Operating points against the transient
# --------------------------------------------------------------------------

@pytest.mark.parametrize("run", [OPERATING_CORNER], indirect=True)
def test_release_matches_operating_point(run, operating):
    assert_releases_match(run, operating, BENCH, RELEASE)


# --------------------------------------------------------------------------
#  The deck and missing inputs
# --------------------------------------------------------------------------

def test_deck_is_generated():
    with open(BENCH) as handle:
        assert handle.read() == generator(GENERATOR).deck(), f"{BENCH}: run {GENERATOR} again"


# th22_1 on the square: a second cell with state on the other walk
def test_generator_takes_cells_with_state():
    text = generator(GENERATOR).deck(held=[("th22", "square")])
    found = {name: (share, time) for name, share, time in
             re.findall(r"^meas tran (hold_\w+)\s+find (\w+)\s+at=([\d.]+)n\s*$", text, re.M)}
    assert found == {"hold_th22_01_low_from_00": ("low_th22", "9.9"), "hold_th22_10_high_from_11": ("high_th22", "19.9"),
                     "hold_th22_10_low_from_00": ("low_th22", "29.9"), "hold_th22_01_high_from_11": ("high_th22", "39.9")}
    assert re.search(r"^Xth22\s+a b\s+0 0 vdd vdd y_th22\s+th22_1$", text, re.M)
    assert re.search(r"^let hold_worst_frac = ", text, re.M)
    assert 'echo "hold_worst_frac = $&hold_worst_frac"' in text


def test_cube_walk_holds_both_states():
    module = generator(GENERATOR)
    held = {(name.split("_")[1], name.split("_")[2]) for name, _, _ in module.holds("cell", module.CUBE)}
    mixed = [bits(vector) for vector in itertools.product((0, 1), repeat=3) if len(set(vector)) > 1]
    assert held == {(vector, state) for vector in mixed for state in ("low", "high")}


@pytest.mark.parametrize("missing", CELLS)
def test_missing_netlist_fails(tmp_path, missing):
    for cell in CELLS:
        if cell != missing:
            (tmp_path / f"{cell}.spice").write_text("")
    with pytest.raises(pytest.fail.Exception, match=f"no extracted {missing}"):
        netlists(str(tmp_path), CELLS)
