# ==========================================================================
#  test_char_state.py : statetables, held-state walks and leakage of char
# ==========================================================================
import os
import shutil
import subprocess
import tomllib

import numpy
import pytest

from char import cell as cells
from char import characterise, liberty, spice, state
from char import __main__ as command

ROOT = command.ROOT
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
C_ELEMENT = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
HELD = ["!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]


def setup():
    with open(os.path.join(ROOT, "char", "library.toml"), "rb") as handle:
        return tomllib.load(handle)


def tt():
    return command.corner_of("signoff/d3l.toml", "tt_025C_1v80")


@pytest.fixture
def case_root(tmp_path):
    shutil.copytree(os.path.join(CASES, "char_cell"), tmp_path / "root")
    return tmp_path / "root"


def rewrite(case_root, old, new):
    description = case_root / "cells" / "case_th22" / "char.toml"
    text = description.read_text()
    assert old in text
    description.write_text(text.replace(old, new))


def state_cell(rows=C_ELEMENT, inputs=("A", "B")):
    """A cell dict as cell.load gives it, without views, for the planner."""
    inputs = list(inputs)
    table = state.read({"inputs": " ".join(inputs), "nodes": "IQ", "table": rows}, inputs)
    return {"name": "case_th22", "area": 10.0, "footprint": "case_th22", "supplies": ["VGND", "VPWR"],
            "inputs": inputs, "outputs": ["Y"], "function": {"Y": "IQ"}, "statetable": table,
            "grid": {"slews": [0.01, 0.1], "loads": [0.001, 0.01]}}


def bits(values, pins):
    return "".join(str(values[pin]) for pin in pins)


# --------------------------------------------------------------------------
#  Statetable against the Verilog UDP
# --------------------------------------------------------------------------

def test_statetable_reads_and_agrees_with_the_udp(case_root):
    cell = cells.load("case_th22", str(case_root), setup(), tt())
    assert cell["statetable"]["inputs"] == ["A", "B"] and cell["statetable"]["nodes"] == ["IQ"]
    assert cell["statetable"]["rows"] == C_ELEMENT
    assert cell["function"] == {"Y": "IQ"}


@pytest.mark.parametrize("old, new", [
    ('"L H : - : N"', '"L H : - : L"'),
    ('"H H : - : H"', '"H H : - : N"'),
    ('Y = "IQ"', 'Y = "!IQ"'),
])
def test_wrong_statetable_fails_against_the_udp(case_root, old, new):
    rewrite(case_root, old, new)
    with pytest.raises(cells.CellError):
        cells.load("case_th22", str(case_root), setup(), tt())


@pytest.mark.parametrize("old, new, message", [
    ('"L H : - : N"', '"R H : - : N"', "levels"),
    ('"L H : - : N"', '"L H : N"', "not 'inputs"),
    ('"L H : - : N"', '"L H - : - : N"', "does not give"),
    ('"L H : - : N",', '', "no row covers"),
    ('"L H : - : N"', '"L - : - : N"', "rows disagree"),
    ('nodes  = "IQ"', 'nodes  = ["IQ"]', "strings"),
    ('inputs = "A B"', 'inputs = "A C"', "statetable inputs"),
    ('Y = "IQ"', 'Y = "QI"', "neither an input"),
    ('Y = "IQ"', 'Y = "IQ &"', "Y"),
])
def test_garbled_statetable_fails(case_root, old, new, message):
    rewrite(case_root, old, new)
    with pytest.raises(cells.CellError, match=message):
        cells.load("case_th22", str(case_root), setup(), tt())


def test_held_state_far_from_a_setting_vector_is_walked_there(case_root):
    # IQ = 1 is held at 11 alone, and 00 sets IQ = 0 whatever it held, so 00 is
    # reached from 11 a move at a time; the UDP, a C-element, holds at 01
    # where these rows reset, which the walk shows
    rewrite(case_root, '"L H : - : N",\n          "H L : - : N"', '"L H : - : L",\n          "H L : - : L"')
    with pytest.raises(cells.CellError, match="IQ=0 at !A&B, Y = IQ gives 0, the Verilog 1"):
        cells.load("case_th22", str(case_root), setup(), tt())


RESET_UDP = """`timescale 1ns / 1ps
primitive case_thr_state (Y, A, B, R);
    output Y;
    reg    Y;
    input  A, B, R;
    table
        ?  ?  1 : ? : LEVEL ;
        0  0  0 : ? : 0 ;
        1  1  0 : ? : 1 ;
        0  1  0 : ? : - ;
        1  0  0 : ? : - ;
    endtable
endprimitive

module case_thr (input A, input B, input R, output Y);
    case_thr_state state (Y, A, B, R);
endmodule
"""


# A C-element whose R forces Y low: at A B R = 001 no vector next to it holds
# Y = 1, so that state is reached a move at a time, as R sets it whatever it held
@pytest.mark.parametrize("level, agrees", [("0", True), ("1", False)])
def test_reset_vector_is_checked_from_each_held_state(tmp_path, level, agrees):
    source = tmp_path / "case_thr.v"
    source.write_text(RESET_UDP.replace("LEVEL", level))
    rows = ["- - H : - : L", "L L L : - : L", "H H L : - : H", "L H L : - : N", "H L L : - : N"]
    table = state.read({"inputs": "A B R", "nodes": "IQ", "table": rows}, ["A", "B", "R"])
    check = lambda: cells.check_states("case_thr", [str(source)], [], ["A", "B", "R"], ["Y"], [], str(tmp_path),
                                       table, {"Y": "IQ"})
    if agrees:
        check()
    else:
        with pytest.raises(cells.CellError, match="the Verilog 1"):
            check()


def test_statetable_of_edges_is_refused(case_root):
    rewrite(case_root, '"H H : - : H"', '"R H : - : H"')
    with pytest.raises(cells.CellError, match="levels L, H, -"):
        cells.load("case_th22", str(case_root), setup(), tt())


# --------------------------------------------------------------------------
#  Walks to the held states
# --------------------------------------------------------------------------

def test_each_edge_starts_from_its_held_state_with_the_output_forced():
    groups, points = characterise.plan(state_cell())
    busy = [group for group in groups if group["sensitized"]]
    assert [(group["pin"], [bits(values, "AB") for values in group["vectors"]], group["force"], group["events"])
            for group in busy] == [
        ("A", ["01", "11"], {"Y": 0}, {"rise": 1}), ("A", ["10", "00"], {"Y": 1}, {"fall": 1}),
        ("B", ["10", "11"], {"Y": 0}, {"rise": 1}), ("B", ["01", "00"], {"Y": 1}, {"fall": 1})]
    assert len(points) == 4 * 4 + 8 * 2
    # every held state with the pin low gives a rise, with it high a fall
    assert len(groups) == 2 * len(HELD)


def test_cell_whose_node_no_output_shows_walks_to_each_state():
    cell = state_cell()
    cell["function"] = {"Y": "(IQ)"}
    groups, points = characterise.plan(cell)
    assert all("force" not in group for group in groups)
    assert characterise.forced_outputs(cell) == []


def test_walks_pass_through_00_before_a_rise_and_11_before_a_fall():
    cell = state_cell()
    cell["function"] = {"Y": "(IQ)"}
    groups, points = characterise.plan(cell)
    busy = [group for group in groups if group["sensitized"]]
    assert [(group["pin"], [bits(values, "AB") for values in group["vectors"]]) for group in busy] == [
        ("A", ["00", "01", "11", "10", "00"]), ("B", ["00", "10", "11", "01", "00"])]
    for group in busy:
        rise, fall = group["events"]["rise"], group["events"]["fall"]
        assert group["expected"][rise - 1]["Y"] == 0 and group["expected"][rise]["Y"] == 1
        assert group["expected"][fall - 1]["Y"] == 1 and group["expected"][fall]["Y"] == 0
    assert len(points) == 2 * (4 + 2 + 2)


def test_unreachable_held_state_fails_the_plan():
    # IQ = 1 is kept by three rows, but no vector ever sets it
    cell = state_cell(["L L : - : L", "H H : - : N", "L H : - : N", "H L : - : N"])
    with pytest.raises(characterise.CharError, match="no input walk reaches"):
        characterise.plan(cell)
    with pytest.raises(characterise.CharError, match="no input walk reaches"):
        characterise.holds(cell)


def test_unreachable_held_state_fails_the_cell(case_root):
    rewrite(case_root, '"H H : - : H"', '"H H : - : N"')
    with pytest.raises(cells.CellError, match="no input walk reaches"):
        cells.load("case_th22", str(case_root), setup(), tt())


def test_holds_name_the_output_in_both_held_states():
    assert [item["when"] for item in characterise.holds(state_cell())] == HELD
    walks = {item["when"]: [bits(values, "AB") for values in item["vectors"]]
             for item in characterise.holds(state_cell())}
    assert walks["!A&B&!Y"] == ["00", "01"] and walks["!A&B&Y"] == ["11", "01"]


def synthetic(cell, delays):
    """Results of every point, with delay delays[C] when the side input C is at that level."""
    groups, points = characterise.plan(cell)
    results = {}
    for index, point in enumerate(points):
        group = groups[point["group"]]
        edges = {}
        for edge in group["events"]:
            side = group["situations"][edge]["side"]
            delay = delays[side.get("C", 0)] if group["pin"] == "A" else 50e-12
            outputs = {output: {"rising": edge == "rise", "delay": delay, "slew": 0.4 * delay, "internal": 1e-15}
                       for output in group["measured"][edge]}
            charge = 2e-15 * 1.8
            edges[edge] = {"energy": 1e-15, "charge": charge if edge == "rise" else -charge, "outputs": outputs}
        results[index] = {"edges": edges}
    return groups, points, results


@pytest.mark.parametrize("delays", [(80e-12, 60e-12), (60e-12, 80e-12)])
def test_state_arc_takes_the_slowest_side_state(delays):
    # C takes no part in the rows, so A rises Y from two side states
    rows = ["L L - : - : L", "H H - : - : H", "L H - : - : N", "H L - : - : N"]
    cell = state_cell(rows, ("A", "B", "C"))
    groups, points, results = synthetic(cell, delays)
    leakage = [(item["when"], 1.0) for item in characterise.holds(cell)]
    tables = characterise.assemble(cell, {"vdd": 1.8}, {"named": {"slew": 0.01}}, groups, points, results, leakage)
    arcs = {(arc["pin"], arc.get("when")): arc for arc in tables["outputs"][0]["arcs"]}
    assert set(arcs) == {("A", "B&!C | B&C"), ("A", "!B&!C | !B&C"), ("B", "A&!C | A&C"), ("B", "!A&!C | !A&C")}
    rise = arcs[("A", "B&!C | B&C")]
    assert rise["sense"] == "positive_unate" and "cell_fall" not in rise
    assert all(value == pytest.approx(80e-3) for row in rise["cell_rise"] for value in row)
    assert all(value == pytest.approx(0.4 * 80e-3) for row in rise["rise_transition"] for value in row)


def test_missing_held_state_leakage_fails_the_cell():
    cell = state_cell()
    groups, points, results = synthetic(cell, (50e-12, 50e-12))
    leakage = [(item["when"], 1.0) for item in characterise.holds(cell) if item["when"] != "!A&B&Y"]
    with pytest.raises(characterise.CharError, match="lacks held states !A&B&Y"):
        characterise.assemble(cell, {"vdd": 1.8}, {"named": {"slew": 0.01}}, groups, points, results, leakage)


def test_missing_result_fails_the_cell():
    cell = state_cell()
    groups, points, results = synthetic(cell, (50e-12, 50e-12))
    del results[3]
    leakage = [(item["when"], 1.0) for item in characterise.holds(cell)]
    with pytest.raises(characterise.CharError, match="no result"):
        characterise.assemble(cell, {"vdd": 1.8}, {"named": {"slew": 0.01}}, groups, points, results, leakage)


# --------------------------------------------------------------------------
#  Runs on the behavioural C-element
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    root = tmp_path_factory.mktemp("state") / "root"
    shutil.copytree(os.path.join(CASES, "char_cell"), root)
    done = characterise.run("case_th22", tt(), setup(), str(root), str(root / "run"))
    groups, points = characterise.plan(done["cell"])
    return done, groups, points, root


def test_fall_is_measured_from_a_held_one(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(os.path.join(CASES, "char_cell"), root)
    done = characterise.run("case_th22", tt(), setup(), str(root), str(root / "run"), pins=["A"])
    measured = 0
    for index, result in done["results"].items():
        group = done["groups"][done["points"][index]["group"]]
        for edge, entry in result["edges"].items():
            for output, found in entry["outputs"].items():
                assert found["from"] == pytest.approx(0.0 if edge == "rise" else 1.8, abs=0.01)
                assert found["rising"] == (edge == "rise")
                measured += 1
    assert measured == 2 * 4


def test_walk_to_a_held_zero_fails_the_fall(tmp_path, monkeypatch):
    planned = characterise.plan

    def swapped(cell):
        groups, points = planned(cell)
        for group in groups:
            if group["sensitized"] and group["pin"] == "A":
                # back to 00 after the rise, so Y is 0 when A falls
                group["vectors"] = [{"A": a, "B": b} for a, b in ((0, 0), (0, 1), (1, 1), (0, 0), (1, 0), (0, 0))]
                group["expected"] = [{"Y": y} for y in (0, 0, 1, 1, 1, 0)]
                group["events"] = {"rise": 2, "fall": 5}
        for point in points:
            point["events"] = len(groups[point["group"]]["vectors"]) - 1
        return groups, points

    monkeypatch.setattr(characterise, "plan", swapped)
    root = tmp_path / "root"
    shutil.copytree(os.path.join(CASES, "char_cell"), root)
    with pytest.raises(characterise.CharError, match="the held state needs 1"):
        characterise.run("case_th22", tt(), setup(), str(root), str(root / "run"), pins=["A"])


def test_lost_held_state_fails_the_cell(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(os.path.join(CASES, "char_cell"), root)
    netlist = root / "cells" / "case_th22" / "case_th22.spice"
    # q now drains in 10 ns, so no held state lasts through its hold
    text = netlist.read_text().replace("Cq     q    VGND 10f", "Cq     q    VGND 10f\nRdrop  q    VGND 1meg")
    netlist.write_text(text)
    with pytest.raises(characterise.CharError, match="held state was lost"):
        characterise.run("case_th22", tt(), setup(), str(root), str(root / "run"))


def test_missing_held_state_run_fails(tmp_path, monkeypatch):
    root = tmp_path / "root"
    shutil.copytree(os.path.join(CASES, "char_cell"), root)
    monkeypatch.setattr(spice, "run", lambda deck, folder: "ngspice-45 done\n")
    with pytest.raises(spice.SpiceError, match="hold_0.raw: no raw file"):
        characterise.run("case_th22", tt(), setup(), str(root), str(root / "run"))


def test_leakage_of_each_held_state_by_hand(characterised):
    done = characterised[0]
    leakage = done["tables"]["leakage"]
    assert [when for when, _ in leakage] == HELD
    for when, power in leakage:
        expected = 3.24 + (1.8 if when.endswith("&Y") else 0.0)
        assert power == pytest.approx(expected, rel=1e-3), when
    assert done["tables"]["leakage_mean"] == pytest.approx((6 * 3.24 + 3 * 1.8) / 6, rel=1e-3)


def test_capacitance_of_a_cell_with_state_by_hand(characterised):
    for pin in characterised[0]["tables"]["inputs"]:
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert pin[key] == pytest.approx(2e-3, rel=0.01), (pin["name"], key)


def test_arcs_carry_conditions_and_one_edge_each(characterised):
    arcs = characterised[0]["tables"]["outputs"][0]["arcs"]
    assert [(arc["pin"], arc["when"], arc["sense"]) for arc in arcs] == [
        ("A", "B", "positive_unate"), ("A", "!B", "positive_unate"),
        ("B", "A", "positive_unate"), ("B", "!A", "positive_unate")]
    assert [sorted(key for key in arc if key.startswith(("cell_", "rise_", "fall_"))) for arc in arcs] == [
        ["cell_rise", "rise_power", "rise_transition"], ["cell_fall", "fall_power", "fall_transition"]] * 2


def test_liberty_of_a_cell_with_state_reads_in_opensta_and_yosys(characterised, tmp_path):
    done = characterised[0]
    grid = dict(done["cell"]["grid"], slew_low=0.2, slew_high=0.8)
    path = tmp_path / "case.lib"
    path.write_text(liberty.library("case", tt(), grid, [done["tables"]], "tests"))
    group = liberty.parse(path.read_text()).one("cell", "case_th22")
    assert group.one("statetable").args == ["A B", "IQ"]
    assert group.one("pin", "Y").get("function") == "IQ"
    assert [item.get("when") for item in group.find("leakage_power")] == HELD
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells case/*]]\"\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert "cells 1" in output
    assert "Warning" not in output and "Error" not in output
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_same_inputs_give_the_same_liberty(characterised, tmp_path):
    done, _, _, root = characterised
    again = characterise.run("case_th22", tt(), setup(), str(root), str(tmp_path / "run"))
    grid = dict(done["cell"]["grid"], slew_low=0.2, slew_high=0.8)
    first = liberty.library("case", tt(), grid, [done["tables"]], "tests")
    assert liberty.library("case", tt(), grid, [again["tables"]], "tests") == first


# --------------------------------------------------------------------------
#  Hold against an operating point, on th22_1's own netlist
# --------------------------------------------------------------------------

def test_hold_gives_the_operating_point_where_the_vector_sets_the_state(tmp_path):
    """At 00 and 11 the state needs no walk, so the hold must match an operating point within 0.5%."""
    lib_setup = setup()
    cell = cells.load("th22_1", ROOT, lib_setup, tt())
    text = characterise.deck(cell, tt(), lib_setup, [], [], [], True)
    controls = text[text.index(".control"):]
    operating = ["option gmin=1.0e-15",
                 "alter @vin_A_0[pwl] = [ 0 0 ]", "alter @vin_B_0[pwl] = [ 0 0 ]",
                 "alter @vin_A_1[pwl] = [ 0 1.8 ]", "alter @vin_B_1[pwl] = [ 0 1.8 ]",
                 "op", "write point.raw", "destroy all"]
    text = text.replace(controls, controls.replace("quit\n", "\n".join(operating) + "\nquit\n", 1))
    (tmp_path / "hold.sp").write_text(text)
    spice.run(str(tmp_path / "hold.sp"), str(tmp_path))
    point = spice.read_raw(str(tmp_path / "point.raw"))
    states = characterise.holds(cell)
    held = dict(characterise.held_leakage(cell, tt(), lib_setup, states,
                                          [spice.read_raw(str(tmp_path / "hold_0.raw"))], 8))
    for copy, when in ((0, "!A&!B&!Y"), (1, "A&B&Y")):
        expected = -float(point[f"i(vsup_{copy})"][0]) * 1.8 * 1e9
        assert held[when] == pytest.approx(expected, rel=0.005), when
    assert numpy.isfinite(list(held.values())).all()
    assert held["!A&B&Y"] != pytest.approx(held["!A&B&!Y"], rel=0.05)
