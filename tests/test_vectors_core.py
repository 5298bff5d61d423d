# ==========================================================================
#  test_vectors_core.py : vectors_core.sp against its own transient
# ==========================================================================
import itertools
import os
import re

import pytest

from benchdecks import (BEFORE_EDGE, OPERATING_CORNER, RAIL, STEP, VECTOR_CORNERS, assert_flat, at, bits, cube_edges,
                        generator, levels, netlists_or_schematics, operating_points, states_along, step_of,
                        subcircuit_pins, transient, walk, releases_circuit, release_outputs, run_bench,
                        unread_neighbours, assert_releases_match)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "vectors_core.sp")
GENERATOR = os.path.join(ROOT, "bench", "vectors_core.py")
EXTRACTED = os.path.join(ROOT, "build", "extracted")

# Outputs as the bench names them
CELLS = {"d3l12_1": "y_d3l12", "d3l23_1": "y_d3l23", "th33_1": "y_th33"}
REGISTERS = ["d3lreg", "d3lreg_r0", "d3lreg_rd0"]
OUTPUTS = dict(CELLS)
OUTPUTS.update({f"{cell}_1 {pin}": f"{pin.lower()}_{cell}" for cell in REGISTERS for pin in ("Q0", "Q1", "KO")})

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

# Register bits on the cube (D0 D1 KI) with RST low: each rail and the places of its D and KI
RAILS = {"q0": (0, 2), "q1": (1, 2)}
RAIL_HOLD = re.compile(rf"hold_({'|'.join(REGISTERS)})_([01]+)_(q0|q1)_(high|low)_from_([01]+)")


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
    return [level for level in levels(bench) if HOLD.fullmatch(level[0]) or RAIL_HOLD.fullmatch(level[0])]


def rail_holds_of(bench):
    return [level for level in levels(bench) if RAIL_HOLD.fullmatch(level[0])]


def net_of(share):
    """The net a share reads: high_q0_d3lreg reads q0_d3lreg, high_th33 reads y_th33."""
    _, _, rest = share.partition("_")
    return rest if rest.split("_")[0] in RAILS else "y_" + rest



# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------

NETS = [*SQUARE_INPUTS, *CUBE_INPUTS, *OUTPUTS.values()]
NETLISTS = [*CELLS, *(f"{cell}_1" for cell in REGISTERS)]


@pytest.fixture(scope="module")
def cells():
    return netlists_or_schematics(EXTRACTED, NETLISTS)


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


# Q0 and Q1 from the cell's statetable with RST low, and KO = XNOR(Q0, Q1)
@pytest.mark.parametrize("cell", REGISTERS)
def test_registers_follow_their_statetables(run, cell):
    vectors = walk(run, CUBE_INPUTS)[:STEPS]
    for step, levels in enumerate(states_along(f"{cell}_1", vectors)):
        levels = dict(levels, KO=int(levels["Q0"] == levels["Q1"]))
        for pin, level in levels.items():
            share = at(run, f"{pin.lower()}_{cell}", (step + 1) * STEP - BEFORE_EDGE)
            assert abs(share - level) < RAIL, \
                f"{run['corner']}: {cell}_1 {pin} at {share:.4f} of vdd in step {step} ({bits(vectors[step])}), not {level}"


def test_levels_are_flat_before_each_edge(run):
    assert_flat(run, OUTPUTS)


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
    for name, share, time in [level for level in levels(BENCH) if HOLD.fullmatch(level[0])]:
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


def test_rail_holds_are_named_by_their_steps(run):
    vectors = walk(run, CUBE_INPUTS)
    named = {(cell, rail): set() for cell in REGISTERS for rail in RAILS}
    for name, share, time in rail_holds_of(BENCH):
        step = step_of(time)
        cell, vector, rail, level, origin = RAIL_HOLD.fullmatch(name).groups()
        held = states_along(f"{cell}_1", vectors[:step + 1])[step][rail.upper()]
        data, ack = RAILS[rail]
        assert vectors[step][data] != vectors[step][ack], f"{name} reads step {step}, where {rail} is set"
        assert share == f"{level}_{rail}_{cell}"
        assert (vector, level, origin) == (bits(vectors[step]), ("low", "high")[held], bits(vectors[step - 1])), \
            f"{name} reads step {step}, {bits(vectors[step])} held {held} from {bits(vectors[step - 1])}"
        named[cell, rail].add(step)
    for (cell, rail), steps in named.items():
        data, ack = RAILS[rail]
        assert steps == {step for step, vector in enumerate(vectors[:STEPS]) if vector[data] != vector[ack]}, \
            f"{cell}_1 {rail}"


def test_every_release_is_entered_from_every_neighbour(run):
    for gate, missing in unread_neighbours(run, BENCH, GATES, RELEASE).items():
        assert not missing, f"{run['corner']}: {gate}_1 never read after {missing}"


def test_figures_read_the_transient(run):
    for name, share, time in levels(BENCH):
        kind = share.partition("_")[0]
        expected = at(run, net_of(share), time)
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
    text = generator(GENERATOR).deck(held=[("th22", "square")], registers=[])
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


def test_cube_walk_holds_each_rail_at_both_levels():
    module = generator(GENERATOR)
    for cell in REGISTERS:
        found = {tuple(RAIL_HOLD.fullmatch(name).group(2, 3, 4)) for name, _, _ in module.rail_holds(cell, module.CUBE)}
        wanted = {(bits(vector), rail, level) for vector in itertools.product((0, 1), repeat=3)
                  for rail, (data, ack) in RAILS.items() if vector[data] != vector[ack] for level in ("low", "high")}
        assert found == wanted, cell


def test_rail_holds_on_a_short_walk():
    found = generator(GENERATOR).rail_holds("reg", ["000", "100", "101", "001", "011"])
    assert found == [("hold_reg_100_q0_low_from_000", "9.9n", "low_q0_reg"),
                     ("hold_reg_101_q1_low_from_100", "14.9n", "low_q1_reg"),
                     ("hold_reg_001_q0_high_from_101", "19.9n", "high_q0_reg"),
                     ("hold_reg_001_q1_low_from_101", "19.9n", "low_q1_reg"),
                     ("hold_reg_011_q0_high_from_001", "24.9n", "high_q0_reg")]


def test_rail_holds_refuse_a_walk_that_starts_held():
    with pytest.raises(ValueError, match="Q0 holds at step 0"):
        generator(GENERATOR).rail_holds("reg", ["001", "000"])


@pytest.mark.parametrize("cell", REGISTERS)
def test_registers_follow_their_schematics(cell):
    """Each register's nets by its schematic's pin order: the cube's inputs, RST and supplies tied."""
    pins = subcircuit_pins(f"{cell}_1")
    with open(BENCH) as handle:
        placed = re.findall(rf"^X{cell}\s+(.*)\s+{cell}_1\s*$", handle.read(), re.M)
    assert len(placed) == 1, f"{cell}_1 is not placed once"
    nets = dict(zip(pins, placed[0].split()))
    assert len(nets) == len(placed[0].split()) == len(pins)
    wanted = {"D0": "a3", "D1": "b3", "KI": "c3", "KO": f"ko_{cell}", "Q0": f"q0_{cell}", "Q1": f"q1_{cell}",
              "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "RST": "0"}
    assert nets == {pin: wanted[pin] for pin in pins}


@pytest.mark.parametrize("missing", NETLISTS)
def test_missing_netlist_fails(tmp_path, missing):
    layouts = tmp_path / "gds"
    layouts.mkdir()
    for cell in NETLISTS:
        (layouts / f"{cell}.gds").write_text("")
        if cell != missing:
            (tmp_path / f"{cell}.spice").write_text("")
    with pytest.raises(pytest.fail.Exception, match=f"no extracted {missing}"):
        netlists_or_schematics(str(tmp_path), NETLISTS, layouts=str(layouts))


def test_undrawn_cell_runs_on_its_schematic(tmp_path):
    schematics = tmp_path / "cells"
    (schematics / "d3lreg_1").mkdir(parents=True)
    (schematics / "d3lreg_1" / "d3lreg_1.cdl").write_text("")
    (tmp_path / "gds").mkdir()
    with pytest.warns(UserWarning, match="schematics of d3lreg_1"):
        paths = netlists_or_schematics(str(tmp_path), ["d3lreg_1"], layouts=str(tmp_path / "gds"),
                                       schematics=str(schematics))
    assert paths == [str(schematics / "d3lreg_1" / "d3lreg_1.cdl")]


def test_cell_with_neither_netlist_nor_schematic_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    with pytest.raises(pytest.fail.Exception, match="neither an extracted netlist"):
        netlists_or_schematics(str(tmp_path), ["d3lreg_1"], layouts=str(tmp_path / "gds"),
                               schematics=str(tmp_path / "cells"))
