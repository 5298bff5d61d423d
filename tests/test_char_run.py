# ==========================================================================
#  test_char_run.py : settling, attempts and the transient step
# ==========================================================================
import copy
import os
import tomllib

import numpy
import pytest

from char import cell as cells
from char import characterise, spice
from char import __main__ as command

ROOT = command.ROOT


def library():
    with open(os.path.join(ROOT, "char", "library.toml"), "rb") as handle:
        return tomllib.load(handle)


def tt():
    return command.corner_of("signoff/d3l.toml", "tt_025C_1v80")


def stuck_vectors(copies, inputs, outputs, level):
    """Vectors in which every output sits at one level, whatever the inputs do."""
    time = numpy.linspace(0, 1e-6, 11)
    vectors = {"time": time}
    for copy_index in range(copies):
        vectors[f"i(vsup_{copy_index})"] = numpy.zeros_like(time)
        for pin in inputs:
            vectors[f"v(in_{pin.lower()}_{copy_index})"] = numpy.zeros_like(time)
            vectors[f"i(vin_{pin.lower()}_{copy_index})"] = numpy.zeros_like(time)
        for output in outputs:
            vectors[f"v(out_{output.lower()}_{copy_index})"] = numpy.full_like(time, level)
    return vectors


def fake_ngspice(monkeypatch, level, decks):
    def run(deck, folder):
        decks.append(deck)
        return "Total analysis time (seconds) = 0.1\nngspice-45 done\n"

    def read_raw(path):
        return stuck_vectors(8, ["A", "B"], ["Y"], level)

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_raw", read_raw)


def test_points_that_never_settle_fail_after_the_attempts(monkeypatch, tmp_path):
    decks = []
    fake_ngspice(monkeypatch, 0.9, decks)
    setup = library()
    with pytest.raises(characterise.CharError, match="did not settle after 3 attempts"):
        characterise.run("d3l22_1", tt(), setup, ROOT, str(tmp_path))
    assert len(decks) == setup["run"]["attempts"]


def test_one_attempt_is_the_limit_when_set(monkeypatch, tmp_path):
    decks = []
    fake_ngspice(monkeypatch, 0.9, decks)
    setup = copy.deepcopy(library())
    setup["run"]["attempts"] = 1
    with pytest.raises(characterise.CharError, match="after 1 attempts"):
        characterise.run("d3l22_1", tt(), setup, ROOT, str(tmp_path))
    assert len(decks) == 1


def test_missing_raw_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "ngspice-45 done\n")
    with pytest.raises(spice.SpiceError, match="no raw file"):
        characterise.run("d3l22_1", tt(), library(), ROOT, str(tmp_path))


def test_kit_that_is_not_there_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(characterise.CharError, match="no such model library"):
        characterise.run("d3l22_1", tt(), library(), ROOT, str(tmp_path / "run"))


def test_ten_ps_step_within_one_ps_of_one_ps(tmp_path):
    """One arc, A to Y of d3l22_1 at tt, every grid point, as char runs it and at 1 ps (R8)."""
    setup = library()
    coarse = characterise.run("d3l22_1", tt(), setup, ROOT, str(tmp_path / "10ps"), pins=["A"])
    fine = characterise.run("d3l22_1", tt(), setup, ROOT, str(tmp_path / "1ps"), step_ps=1, pins=["A"])
    compared = 0
    for index, result in coarse["results"].items():
        for edge, entry in result["edges"].items():
            for output, measured in entry["outputs"].items():
                reference = fine["results"][index]["edges"][edge]["outputs"][output]
                assert abs(measured["delay"] - reference["delay"]) < 1e-12, (index, edge)
                compared += 1
    assert compared == 2 * 49


def test_step_of_a_long_window_within_one_ps_of_one_ps(tmp_path):
    """xnor2_1's rise when !B at the largest load, whose 14 kohm window takes steps of a quarter
    of a percent of it (about 35 ps), against 1 ps steps, at every slew."""
    setup = library()
    cell = cells.load("xnor2_1", ROOT, setup, tt())
    groups, points = characterise.plan(cell)
    last = len(cell["grid"]["loads"]) - 1
    chosen = [index for index, point in enumerate(points) if point["load"] == last
              and groups[point["group"]]["pin"] == "A" and groups[point["group"]]["side"] == {"B": 0}]
    assert max(characterise.step(cell, tt(), setup, points[index]) for index in chosen) > 30e-12
    runs = {}
    for label, step_ps in (("rule", None), ("fine", 1)):
        runs[label] = {}
        os.makedirs(tmp_path / label)
        characterise.simulate(cell, tt(), setup, groups, points, chosen, str(tmp_path / label), "s", step_ps,
                              runs[label], None)
    compared = 0
    for index in chosen:
        for edge, entry in runs["rule"][index]["edges"].items():
            for output, measured in entry["outputs"].items():
                reference = runs["fine"][index]["edges"][edge]["outputs"][output]
                assert abs(measured["delay"] - reference["delay"]) < 1e-12, (index, edge)
                assert abs(measured["slew"] - reference["slew"]) < 1e-12, (index, edge)
                compared += 1
    assert compared == 2 * 7


# Energy of the last edge: a supply tail that outlasts the output's window

def tail_vectors(span, tail, charges, tau):
    """A buffer's run: input edges at 50 ps and 50 ps + span, a supply pulse after each, and after
    the last an exponential tail of time constant tau that runs past the output's window."""
    first = 50e-12
    time = numpy.linspace(0, first + 2 * span + tail, 200001)
    ramp = numpy.clip((time - first) / 10e-12, 0, 1) - numpy.clip((time - first - span) / 10e-12, 0, 1)
    current = numpy.zeros_like(time)
    for edge, charge in zip((first, first + span), charges):
        after = time >= edge
        current[after] -= charge / tau * numpy.exp(-(time[after] - edge) / tau)
    return {"time": time, "v(in_a_0)": 1.8 * ramp, "v(out_y_0)": 1.8 * ramp,
            "i(vsup_0)": current, "i(vin_a_0)": numpy.zeros_like(time)}


@pytest.mark.parametrize("tau", [20e-12, 600e-12])
def test_last_edge_energy_takes_the_tail_past_its_window(tau):
    cell = {"name": "case_buf", "inputs": ["A"], "outputs": ["Y"], "function": {"Y": "A"},
            "grid": {"slews": [0.01], "loads": [0.001]}, "statetable": None}
    groups, points = characterise.plan(cell)
    span = characterise.spans(cell, tt(), library(), groups[0], points[0])[0]
    tail = library()["run"]["energy_tail_ps"] * 1e-12
    vectors = tail_vectors(span, tail, (5e-15, 8e-15), tau)
    results, unsettled = characterise.measure_batch(cell, tt(), library(), groups, points,
                                                    {"points": [0], "scale": 1}, vectors, "case.raw")
    assert not unsettled
    edges = results[0]["edges"]
    # By hand: the rise keeps what falls inside its window, and the fall takes the rest
    # of both pulses, whose tails are over long before the transient ends
    kept = 5e-15 * (1 - numpy.exp(-span / tau))
    assert edges["rise"]["energy"] == pytest.approx(1.8 * kept, rel=0.01)
    assert edges["fall"]["energy"] == pytest.approx(1.8 * (13e-15 - kept), rel=0.01)


# Two outputs that switch on one edge each give up half their load's C V^2,
# so that neither arc holds the other's load; one output gives up its own alone
@pytest.mark.parametrize("outputs", [["Y"], ["Y", "Z"]])
def test_internal_energy_leaves_out_every_switching_load(outputs):
    cell = {"name": "case_buf", "inputs": ["A"], "outputs": outputs, "function": {name: "A" for name in outputs},
            "grid": {"slews": [0.01], "loads": [0.01]}, "statetable": None}
    groups, points = characterise.plan(cell)
    span = characterise.spans(cell, tt(), library(), groups[0], points[0])[0]
    vectors = tail_vectors(span, library()["run"]["energy_tail_ps"] * 1e-12, (30e-15, 10e-15), 20e-12)
    vectors["v(out_z_0)"] = vectors["v(out_y_0)"]
    results, unsettled = characterise.measure_batch(cell, tt(), library(), groups, points,
                                                    {"points": [0], "scale": 1}, vectors, "case.raw")
    assert not unsettled
    rise = results[0]["edges"]["rise"]
    load_energy = 0.5 * 0.01e-12 * 1.8 ** 2
    for name in outputs:
        assert rise["outputs"][name]["internal"] == pytest.approx(rise["energy"] - len(outputs) * load_energy)
