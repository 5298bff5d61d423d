# ==========================================================================
#  test_char_pick.py : the slowest side state, and the largest capacitance
# ==========================================================================
import pytest

from char import characterise

GRID = {"slews": [0.01, 0.1], "loads": [0.001, 0.01]}
SETUP = {"named": {"slew": 0.01, "load": 0.001}}
CORNER = {"name": "tt", "vdd": 1.8}


def majority():
    return {"name": "case_maj3", "area": 10.0, "footprint": "case_maj3", "supplies": ["VGND", "VPWR"],
            "inputs": ["A", "B", "C"], "outputs": ["Y"], "function": {"Y": "A B | A C | B C"}, "grid": GRID}


def synthetic(cell, slower_side, delays, charges=None, internals=None):
    """Results in which pin A is slow by side state, and every other arc takes 50 ps;
    internals gives a pin and side state's energy of the output's rise and fall."""
    groups, points = characterise.plan(cell)
    results = {}
    for index, point in enumerate(points):
        group = groups[point["group"]]
        side = tuple(sorted(group["side"].items()))
        delay = 50e-12
        if group["pin"] == "A" and group["sensitized"]:
            delay = delays[0] if side == slower_side else delays[1]
        charge = (charges or {}).get((group["pin"], side), 2e-15) * 1.8
        edges = {}
        for edge in ("rise", "fall"):
            outputs = {}
            for output in group["sensitized"]:
                rising = (group["high"][output] == 1) == (edge == "rise")
                rise, fall = (internals or {}).get((group["pin"], side), (1e-15, 1e-15))
                outputs[output] = {"rising": rising, "delay": delay, "slew": 0.4 * delay,
                                   "internal": rise if rising else fall}
            edges[edge] = {"energy": 1e-15, "charge": charge if edge == "rise" else -charge, "outputs": outputs}
        results[index] = {"edges": edges}
    return groups, points, results


@pytest.mark.parametrize("delays", [(80e-12, 60e-12), (60e-12, 80e-12)])
def test_table_takes_the_slowest_side_state(delays):
    cell = majority()
    side = (("B", 0), ("C", 1))
    groups, points, results = synthetic(cell, side, delays)
    tables = characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])
    arc = [arc for arc in tables["outputs"][0]["arcs"] if arc["pin"] == "A"][0]
    assert "when" not in arc
    assert arc["sense"] == "positive_unate"
    for kind in ("cell_rise", "cell_fall"):
        assert all(value == pytest.approx(80e-3) for row in arc[kind] for value in row)
    for kind in ("rise_transition", "fall_transition"):
        assert all(value == pytest.approx(0.4 * 80e-3) for row in arc[kind] for value in row)


@pytest.mark.parametrize("order", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_capacitance_takes_the_largest_state(order):
    cell = majority()
    charges = {("A", (("B", 0), ("C", 1))): order[0], ("A", (("B", 1), ("C", 0))): order[1]}
    groups, points, results = synthetic(cell, (("B", 0), ("C", 1)), (50e-12, 50e-12), charges)
    tables = characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])
    pin = [pin for pin in tables["inputs"] if pin["name"] == "A"][0]
    assert pin["rise_capacitance"] == pytest.approx(3e-3)
    assert pin["fall_capacitance"] == pytest.approx(3e-3)


# The slower state draws 3 + 1 fJ, the other 1 + 4 fJ: a rise and a fall taken
# from different states would give 3 + 4 fJ, which no state draws
@pytest.mark.parametrize("slower_first", [True, False])
def test_energy_takes_both_edges_from_the_costliest_state(slower_first):
    cell = majority()
    slow, other = (("B", 0), ("C", 1)), (("B", 1), ("C", 0))
    internals = {("A", slow): (3e-15, 1e-15), ("A", other): (1e-15, 4e-15)}
    delays = (80e-12, 60e-12) if slower_first else (60e-12, 80e-12)
    groups, points, results = synthetic(cell, slow if slower_first else other, delays, internals=internals)
    tables = characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])
    arc = [arc for arc in tables["outputs"][0]["arcs"] if arc["pin"] == "A"][0]
    assert all(value == pytest.approx(80e-3) for row in arc["cell_rise"] for value in row)
    assert all(value == pytest.approx(1e-3) for row in arc["rise_power"] for value in row)
    assert all(value == pytest.approx(4e-3) for row in arc["fall_power"] for value in row)


def test_energy_needs_a_state_with_both_edges():
    cell = majority()
    groups, points, results = synthetic(cell, (), (50e-12, 50e-12))
    for index, point in enumerate(points):
        group = groups[point["group"]]
        if group["pin"] == "A" and group["sensitized"]:
            keep_rising = group["side"]["B"] == 0
            for edge in results[index]["edges"].values():
                edge["outputs"] = {name: entry for name, entry in edge["outputs"].items()
                                   if entry["rising"] == keep_rising}
    with pytest.raises(characterise.CharError, match="makes both edges"):
        characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])


@pytest.mark.parametrize("first, second, expected", [(70e-12, 90e-12, 90e-12), (90e-12, 70e-12, 90e-12)])
def test_slowest_in_both_orders(first, second, expected):
    picked = characterise.slowest([{"delay": first}, {"delay": second}])
    assert picked["delay"] == expected


def test_binate_arc_gets_conditions():
    cell = {"name": "case_xnor2", "area": 10.0, "footprint": "case_xnor2", "supplies": [],
            "inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "!(A^B)"}, "grid": GRID}
    groups, points, results = synthetic(cell, (), (50e-12, 50e-12))
    tables = characterise.assemble(cell, CORNER, SETUP, groups, points, results, [("", 1.0)])
    arcs = {(arc["pin"], arc["sense"]): arc["when"] for arc in tables["outputs"][0]["arcs"]}
    assert arcs == {("A", "negative_unate"): "!B", ("A", "positive_unate"): "B",
                    ("B", "negative_unate"): "!A", ("B", "positive_unate"): "A"}


SETUP_RUN = {"run": {"copies": 8, "max_step_ps": 10, "step_per_ramp": 0.25, "step_per_window": 0.0025,
                     "first_edge_ps": 50, "force_ps": 200, "release_ps": 150},
             "thresholds": {"slew_low": 0.2, "slew_high": 0.8},
             "window": {"intrinsic_ps": 400, "drive_kohm": 5, "tail": 6, "factor": {"tt": 1.0}}}


@pytest.mark.parametrize("slews", [[0.01, 1.0], [1.0, 0.01]])
def test_batch_takes_the_finest_step(slews):
    cell = dict(majority(), grid={"slews": slews, "loads": [0.001]})
    groups = [{"vectors": [{}, {}, {}], "expected": [{"Y": 0}, {"Y": 1}, {"Y": 0}]}]
    points = [{"group": 0, "slew": 0, "load": 0}, {"group": 0, "slew": 1, "load": 0}]
    steps = [characterise.step(cell, {"process": "tt"}, SETUP_RUN, point) for point in points]
    work = characterise.batches(cell, {"process": "tt"}, SETUP_RUN, groups, points)
    assert len(work) == 1 and work[0]["scale"] == 1
    assert work[0]["step"] == min(steps) == pytest.approx(0.25 * 0.01e-9 / 0.6)


# The walk switches Y on its second and fourth events only
@pytest.mark.parametrize("scale", [1, 2])
def test_events_that_switch_no_output_take_the_unloaded_window(scale):
    cell = dict(majority(), grid={"slews": [0.1], "loads": [0.001, 0.1]})
    group = {"vectors": [{}] * 5, "expected": [{"Y": 0}, {"Y": 0}, {"Y": 1}, {"Y": 1}, {"Y": 0}]}
    point = {"group": 0, "slew": 0, "load": 1}
    loaded = characterise.window(cell, {"process": "tt"}, SETUP_RUN, point)
    unloaded = characterise.window(cell, {"process": "tt"}, SETUP_RUN, dict(point, load=0))
    times = characterise.spans(cell, {"process": "tt"}, SETUP_RUN, group, point, scale)
    assert times[0] == times[2] < times[1] == times[3]
    for time, guess in zip(times, [unloaded, loaded, unloaded, loaded]):
        assert guess * scale <= time < (guess + 50e-12) * scale


def xnor():
    return {"name": "case_xnor2", "area": 10.0, "footprint": "case_xnor2", "supplies": [],
            "inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "!(A^B)"}, "grid": GRID}


@pytest.mark.parametrize("delays", [(80e-12, 60e-12), (60e-12, 80e-12)])
def test_binate_arcs_keep_their_own_side_state(delays):
    groups, points, results = synthetic(xnor(), (("B", 0),), delays)
    tables = characterise.assemble(xnor(), CORNER, SETUP, groups, points, results, [("", 1.0)])
    arcs = {arc["when"]: arc for arc in tables["outputs"][0]["arcs"] if arc["pin"] == "A"}
    for when, delay in (("!B", delays[0]), ("B", delays[1])):
        assert all(value == pytest.approx(delay * 1e9) for row in arcs[when]["cell_rise"] for value in row)


def test_missing_side_state_run_fails_the_cell():
    groups, points, results = synthetic(xnor(), (("B", 0),), (80e-12, 60e-12))
    missing = next(index for index, point in enumerate(points)
                   if groups[point["group"]]["pin"] == "A" and groups[point["group"]]["side"] == {"B": 1})
    del results[missing]
    with pytest.raises(characterise.CharError, match="no result for A"):
        characterise.assemble(xnor(), CORNER, SETUP, groups, points, results, [("", 1.0)])
