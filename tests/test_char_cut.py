# ==========================================================================
#  test_char_cut.py : side states at the probes, the grid for the slowest
# ==========================================================================
import pytest

from char import characterise, state

GRID = {"slews": [0.01, 0.1, 1.0], "loads": [0.001, 0.01, 0.1]}
SETUP = {"named": {"slew": 0.1, "load": 0.01}, "cut": {"margin": 0.01, "energy_margin": 0.05}}
CORNER = {"name": "tt", "vdd": 1.8}
FIRST, SECOND = (("B", 0), ("C", 1)), (("B", 1), ("C", 0))


def majority():
    return {"name": "case_maj3", "area": 10.0, "footprint": "case_maj3", "supplies": ["VGND", "VPWR"],
            "inputs": ["A", "B", "C"], "outputs": ["Y"], "function": {"Y": "A B | A C | B C"}, "grid": GRID}


def results_for(cell, groups, points, indices, delay_of, internal_of=None, energy_of=None):
    """Results at the points of indices; delay_of(pin, side, slew, load) gives each delay,
    internal_of the same arguments' (rise, fall) energies, and energy_of(pin, side, slew) the
    supply energy of each edge."""
    results = {}
    for index in indices:
        point = points[index]
        group = groups[point["group"]]
        side = tuple(sorted(group["side"].items()))
        delay = delay_of(group["pin"], side, point["slew"], point["load"])
        rise, fall = (internal_of or (lambda *_: (1e-15, 1e-15)))(group["pin"], side, point["slew"], point["load"])
        edges = {}
        for edge in ("rise", "fall"):
            outputs = {}
            for output in group["sensitized"]:
                rising = (group["high"][output] == 1) == (edge == "rise")
                outputs[output] = {"rising": rising, "delay": delay, "slew": 0.4 * delay,
                                   "internal": rise if rising else fall}
            energy = energy_of(group["pin"], side, point["slew"]) if energy_of else 1e-15
            edges[edge] = {"energy": energy, "charge": 3.6e-15 if edge == "rise" else -3.6e-15, "outputs": outputs}
        results[index] = {"edges": edges}
    return results


def a_groups(groups, *sides):
    return {number for number, group in enumerate(groups)
            if group["pin"] == "A" and tuple(sorted(group["side"].items())) in sides}


def delays(named, corner, far=(2, 2)):
    """Pin A's first and second side state: named gives both at the named point and elsewhere,
    corner both at the grid point far; every other arc takes 50 ps."""
    def delay_of(pin, side, slew, load):
        if pin != "A" or side not in (FIRST, SECOND):
            return 50e-12
        pair = corner if (slew, load) == far else named
        return pair[0] if side == FIRST else pair[1]
    return delay_of


# --------------------------------------------------------------------------
#  Probes
# --------------------------------------------------------------------------

def test_probes_are_the_named_point_and_the_ends_of_its_row_and_column():
    assert characterise.probe_points(majority(), SETUP) == [(1, 1), (1, 0), (1, 2), (0, 1), (2, 1)]


def test_quiet_groups_of_a_combinational_cell_run_whole_first():
    cell = majority()
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    for index, point in enumerate(points):
        where = (point["slew"], point["load"])
        if not groups[point["group"]]["sensitized"]:
            assert index in first
        else:
            assert (index in first) == (where in [(1, 1), (1, 0), (1, 2), (0, 1), (2, 1)])


def test_quiet_groups_of_a_cell_with_state_run_at_the_named_slew_first():
    table = state.read({"inputs": "A B C", "nodes": "IQ",
                        "table": ["L L L : - : L", "H H H : - : H", "L L H : - : N", "L H L : - : N",
                                  "L H H : - : N", "H L L : - : N", "H L H : - : N", "H H L : - : N"]},
                       ["A", "B", "C"])
    cell = {"name": "case_th33", "inputs": ["A", "B", "C"], "outputs": ["Y"], "function": {"Y": "IQ"},
            "statetable": table, "grid": GRID}
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    quiet = [index for index, point in enumerate(points) if not groups[point["group"]]["sensitized"]]
    assert quiet and all((index in first) == (points[index]["slew"] == 1) for index in quiet)


# --------------------------------------------------------------------------
#  Pick
# --------------------------------------------------------------------------

@pytest.mark.parametrize("named, slower", [((80e-12, 60e-12), FIRST), ((60e-12, 80e-12), SECOND)])
def test_pick_takes_the_slower_state_at_the_named_point(named, slower):
    cell = majority()
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, delays(named, named))
    picked = set(characterise.pick(cell, SETUP, groups, points, results))
    assert picked & a_groups(groups, FIRST, SECOND) == a_groups(groups, slower)


# The second state is faster at the named point and slower at the end of the
# named row or column by a share on either side of the margin
@pytest.mark.parametrize("far, both", [(80.5e-12, False), (81.5e-12, True)])
@pytest.mark.parametrize("corner", [(1, 0), (1, 2), (0, 1), (2, 1)])
def test_pick_sweeps_both_where_the_order_turns(far, both, corner):
    cell = majority()
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, delays((80e-12, 60e-12), (80e-12, far), corner))
    picked = set(characterise.pick(cell, SETUP, groups, points, results))
    expected = a_groups(groups, FIRST, SECOND) if both else a_groups(groups, FIRST)
    assert picked & a_groups(groups, FIRST, SECOND) == expected


# The faster state draws more than the slower one by a share on either side
# of the energy margin
@pytest.mark.parametrize("costlier, both", [(1.09e-15, False), (1.11e-15, True)])
@pytest.mark.parametrize("slower", [FIRST, SECOND])
def test_pick_sweeps_the_costliest_state_for_energy(costlier, both, slower):
    cell = majority()
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    other = SECOND if slower == FIRST else FIRST
    internals = lambda pin, side, *_: (costlier, 1e-15) if (pin, side) == ("A", other) else (1e-15, 1e-15)
    named = (80e-12, 60e-12) if slower == FIRST else (60e-12, 80e-12)
    results = results_for(cell, groups, points, first, delays(named, named), internals)
    picked = set(characterise.pick(cell, SETUP, groups, points, results))
    expected = a_groups(groups, FIRST, SECOND) if both else a_groups(groups, slower)
    assert picked & a_groups(groups, FIRST, SECOND) == expected


# A turn at a corner of the grid alone, off the named row and column, is not
# probed: the table there is the picked state's, which the arcs check judges
@pytest.mark.xfail(strict=True, reason="listed miss: the probes do not reach the corners of the grid")
@pytest.mark.parametrize("corner", [(0, 0), (2, 2)])
def test_pick_sees_a_turn_at_a_corner_alone(corner):
    cell = majority()
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, delays((80e-12, 60e-12), (80e-12, 90e-12), corner))
    picked = set(characterise.pick(cell, SETUP, groups, points, results))
    assert picked & a_groups(groups, FIRST, SECOND) == a_groups(groups, FIRST, SECOND)


def test_missing_probe_fails_the_pick():
    cell = majority()
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, delays((80e-12, 60e-12), (80e-12, 60e-12)))
    lost = next(index for index in first if points[index]["group"] in a_groups(groups, SECOND)
                and (points[index]["slew"], points[index]["load"]) == (2, 1))
    del results[lost]
    with pytest.raises(characterise.CharError, match="no probe of A at slew 2, load 1"):
        characterise.pick(cell, SETUP, groups, points, results)


def test_pick_of_a_cell_with_state_takes_each_edge_and_condition():
    table = state.read({"inputs": "A B", "nodes": "IQ",
                        "table": ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]}, ["A", "B"])
    cell = {"name": "case_th22", "inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "IQ"},
            "statetable": table, "grid": GRID}
    groups, points = characterise.plan(cell)
    members = characterise.arc_members(cell, groups)
    assert sorted(members) == [("A", "Y", "fall", "positive_unate"), ("A", "Y", "rise", "positive_unate"),
                               ("B", "Y", "fall", "positive_unate"), ("B", "Y", "rise", "positive_unate")]
    for (pin, _, direction, _), found in members.items():
        assert [edge for _, edge in found] == [direction]
        assert all(groups[number]["pin"] == pin for number, _ in found)


# --------------------------------------------------------------------------
#  Tables from a cut sweep
# --------------------------------------------------------------------------

def cut_run(cell, delay_of):
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, delay_of)
    picked = set(characterise.pick(cell, SETUP, groups, points, results))
    rest = [index for index, point in enumerate(points) if point["group"] in picked and index not in results]
    results.update(results_for(cell, groups, points, rest, delay_of))
    used = sorted(results)
    return groups, [points[index] for index in used], {number: results[index] for number, index in enumerate(used)}


@pytest.mark.parametrize("named", [(80e-12, 60e-12), (60e-12, 80e-12)])
def test_cut_tables_take_the_slowest_state_everywhere(named):
    cell = majority()
    groups, points, results = cut_run(cell, delays(named, named))
    tables = characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])
    arc = [arc for arc in tables["outputs"][0]["arcs"] if arc["pin"] == "A"][0]
    for kind in ("cell_rise", "cell_fall"):
        assert all(value == pytest.approx(80e-3) for row in arc[kind] for value in row)


def test_cut_tables_follow_the_order_where_it_turns():
    cell = majority()
    groups, points, results = cut_run(cell, delays((80e-12, 60e-12), (80e-12, 90e-12), (2, 1)))
    tables = characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])
    arc = [arc for arc in tables["outputs"][0]["arcs"] if arc["pin"] == "A"][0]
    assert arc["cell_rise"][2][1] == pytest.approx(90e-3)
    assert arc["cell_rise"][1][1] == pytest.approx(80e-3)


def test_table_point_that_no_state_ran_fails():
    cell = majority()
    groups, points, results = cut_run(cell, delays((80e-12, 60e-12), (80e-12, 60e-12)))
    kept = [number for number, point in enumerate(points)
            if not (point["group"] in a_groups(groups, FIRST) and (point["slew"], point["load"]) == (0, 0))]
    points, results = [points[number] for number in kept], {new: results[old] for new, old in enumerate(kept)}
    with pytest.raises(characterise.CharError, match="no (rise|fall) of Y from A"):
        characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])


# --------------------------------------------------------------------------
#  Quiet side states
# --------------------------------------------------------------------------
# Pin A of the majority is quiet where B = C: 0.2 fJ an edge where both are 0
# and 0.5 fJ where both are 1, and the energy grows by 0.1 fJ a slew step

def quiet_energy(low, high):
    def energy_of(pin, side, slew):
        if pin == "A" and side == (("B", 0), ("C", 0)):
            return low + 0.1e-15 * slew
        if pin == "A" and side == (("B", 1), ("C", 1)):
            return high + 0.1e-15 * slew
        return 1e-15
    return energy_of


@pytest.mark.parametrize("low, high", [(0.2e-15, 0.5e-15), (0.5e-15, 0.2e-15)])
def test_quiet_power_is_the_named_mean_moved_over_the_slews(low, high):
    cell = majority()
    delay_of = delays((80e-12, 60e-12), (80e-12, 60e-12))
    groups, points = characterise.plan(cell)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, delay_of, energy_of=quiet_energy(low, high))
    picked = set(characterise.pick(cell, SETUP, groups, points, results))
    quiet = a_groups(groups, (("B", 0), ("C", 0)), (("B", 1), ("C", 1)))
    assert len(picked & quiet) == 1
    rest = [index for index, point in enumerate(points) if point["group"] in picked and index not in results]
    results.update(results_for(cell, groups, points, rest, delay_of, energy_of=quiet_energy(low, high)))
    used = sorted(results)
    tables = characterise.assemble(cell, CORNER, SETUP, groups, [points[index] for index in used],
                                   {number: results[index] for number, index in enumerate(used)}, [("", 1.0)])
    pin = [pin for pin in tables["inputs"] if pin["name"] == "A"][0]
    mean = (low + high) / 2
    for kind in ("rise_power", "fall_power"):
        assert pin[kind] == pytest.approx([(mean + 0.1e-15 * slew) * 1e12 for slew in range(3)])


# Pin A of a four-input AND is quiet in seven side states: the one named draws
# the mean, and the others half a femtojoule more or less in turn
@pytest.mark.parametrize("nearest", [(("B", 0), ("C", 0), ("D", 0)), (("B", 1), ("C", 1), ("D", 0))])
def test_quiet_pick_takes_the_state_nearest_the_mean(nearest):
    cell = dict(majority(), inputs=["A", "B", "C", "D"], function={"Y": "A B C D"})
    groups, points = characterise.plan(cell)
    quiet_a = [number for number, group in enumerate(groups) if group["pin"] == "A" and not group["sensitized"]]
    others = [tuple(sorted(groups[number]["side"].items())) for number in quiet_a]
    others.remove(nearest)
    offset = {side: (0.5e-15 if turn % 2 else -0.5e-15) for turn, side in enumerate(others)}
    energy = lambda pin, side, slew: 1e-15 + (offset.get(side, 0.0) if pin == "A" else 0.0)
    first = characterise.probes(cell, SETUP, groups, points)
    results = results_for(cell, groups, points, first, lambda *_: 50e-12, energy_of=energy)
    picked = set(characterise.pick(cell, SETUP, groups, points, results)) & set(quiet_a)
    assert [tuple(sorted(groups[number]["side"].items())) for number in picked] == [nearest]


def test_quiet_state_with_no_slew_sweep_fails():
    cell = majority()
    groups, points, results = cut_run(cell, delays((80e-12, 60e-12), (80e-12, 60e-12)))
    kept = [number for number, point in enumerate(points)
            if groups[point["group"]]["sensitized"] or point["slew"] == 1]
    points, results = [points[number] for number in kept], {new: results[old] for new, old in enumerate(kept)}
    with pytest.raises(characterise.CharError, match="no quiet side state of A was run over every slew"):
        characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])


# --------------------------------------------------------------------------
#  Side states swept whole at once, and where outputs must have settled
# --------------------------------------------------------------------------

def test_state_alone_in_an_arc_runs_whole_at_first():
    cell = {"name": "case_xnor2", "area": 10.0, "footprint": "case_xnor2", "supplies": [],
            "inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "!(A^B)"}, "grid": GRID}
    groups, points = characterise.plan(cell)
    first = set(characterise.probes(cell, SETUP, groups, points))
    assert all(index in first for index, point in enumerate(points) if groups[point["group"]]["sensitized"])


# A walk of six events: Y rises on the third, which is measured, and falls on
# the sixth, which is measured; the others switch nothing
def test_outputs_must_settle_around_switching_and_measured_events():
    levels = [0, 0, 0, 1, 1, 1, 0]
    group = {"expected": [{"Y": level} for level in levels], "events": {"rise": 3, "fall": 6}}
    assert characterise.must_settle(group) == [0, 2, 3, 5, 6]
