# ==========================================================================
#  test_char_views.py : functions, Liberty, specify blocks and cell set-up
# ==========================================================================
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from char import characterise, cell as cells
from char import datasheet, expr, liberty, specify, tables
from char import __main__ as command

ROOT = command.ROOT
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
GRID = {"slews": [0.01, 0.1], "loads": [0.001, 0.01], "slew_low": 0.2, "slew_high": 0.8}


# Liberty functions

@pytest.mark.parametrize("text, values, result", [
    ("A B | C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A B | C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("A'", {"A": 1}, 0),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0),
    ("!(A^B)", {"A": 1, "B": 1}, 1),
    ("(A+B)*C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_function_values(text, values, result):
    assert expr.value(text, values) == result


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A % B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(expr.ExprError):
        expr.value(text, {"A": 1, "B": 1})


# Liberty writer and reader

def state_cell():
    table = [[0.1, 0.2], [0.3, 0.4]]
    arc = {"pin": "A", "sense": "positive_unate", "when": "B",
           "cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table,
           "rise_power": table, "fall_power": table}
    return {"name": "case_th22", "area": 10.0, "footprint": "case_th22",
            "supplies": ["VGND", "VNB", "VPB", "VPWR"], "slews": GRID["slews"], "loads": GRID["loads"],
            "leakage": [("!A&!B", 0.01), ("A&B", 0.02)], "leakage_mean": 0.015,
            "statetable": {"inputs": ["A", "B"], "nodes": ["IQ"],
                           "rows": ["H H : - : H", "L L : - : L", "H L : - : N", "L H : - : N"]},
            "inputs": [{"name": pin, "capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
                       for pin in ("A", "B")],
            "outputs": [{"name": "Y", "internal_node": "IQ", "arcs": [arc, dict(arc, pin="B", when="A")]}]}


def test_writer_handles_when_and_statetable():
    text = liberty.library("case", CORNER, GRID, [state_cell()], "tests")
    group = liberty.parse(text).one("cell", "case_th22")
    table = group.one("statetable")
    assert table.args == ["A B", "IQ"]
    assert len(table.get("table").split(",")) == 4
    timing = group.one("pin", "Y").find("timing")
    assert [item.get("when") for item in timing] == ["B", "A"]
    assert group.one("pin", "Y").get("internal_node") == "IQ"


def test_opensta_reads_the_statetable_library(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(liberty.library("case", CORNER, GRID, [state_cell()], "tests"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells case/*]]\"\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert "cells 1" in output
    assert "Warning" not in output and "Error" not in output


def test_cut_library_fails():
    text = liberty.library("case", CORNER, GRID, [state_cell()], "tests")
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text[:len(text) // 2])


def test_merge_refuses_another_corner(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(liberty.library("case", CORNER, GRID, [state_cell()], "tests"))
    liberty.merge("both", CORNER, GRID, [str(path)], "tests")
    slow = dict(CORNER, name="ss_100C_1v60", vdd=1.6)
    with pytest.raises(liberty.LibertyError, match="not at ss_100C_1v60"):
        liberty.merge("both", slow, GRID, [str(path)], "tests")


# Cell set-up against its Verilog

@pytest.fixture
def case_root(tmp_path):
    shutil.copytree(os.path.join(CASES, "char_cell"), tmp_path / "root")
    return tmp_path / "root"


def setup():
    with open(os.path.join(ROOT, "char", "library.toml"), "rb") as handle:
        return tomllib.load(handle)


def test_good_description_loads(case_root):
    cell = cells.load("case_and2", str(case_root), setup(), CORNER)
    assert cell["inputs"] == ["A", "B"] and cell["outputs"] == ["Y"]
    assert cell["supplies"] == ["VGND", "VNB", "VPB", "VPWR"]
    assert cell["area"] == pytest.approx(2.76 * 2.72)


def test_function_against_the_verilog_fails(case_root):
    description = case_root / "cells" / "case_and2" / "char.toml"
    description.write_text(description.read_text().replace('Y = "A B"', 'Y = "A | B"'))
    with pytest.raises(cells.CellError, match="the Verilog 0"):
        cells.load("case_and2", str(case_root), setup(), CORNER)


def test_unknown_key_fails(case_root):
    description = case_root / "cells" / "case_and2" / "char.toml"
    description.write_text('drive = 2\n' + description.read_text())
    with pytest.raises(cells.CellError, match="unknown keys"):
        cells.load("case_and2", str(case_root), setup(), CORNER)


def test_window_of_the_cell_overrides_the_library(case_root):
    description = case_root / "cells" / "case_and2" / "char.toml"
    description.write_text(description.read_text().replace("[function]", 'window = {drive_kohm = 14}\n[function]'))
    cell = cells.load("case_and2", str(case_root), setup(), CORNER)
    assert cell["window"]["drive_kohm"] == 14
    assert cell["window"]["intrinsic_ps"] == setup()["window"]["intrinsic_ps"]
    point = {"slew": 0, "load": len(cell["grid"]["loads"]) - 1}
    plain = dict(cell, window=setup()["window"])
    grown = characterise.window(cell, CORNER, setup(), point) - characterise.window(plain, CORNER, setup(), point)
    load = (cell["grid"]["loads"][-1] * 1e-12 + 2e-15)
    assert grown == pytest.approx(setup()["window"]["tail"] * 9e3 * load)


def test_unknown_window_key_fails(case_root):
    description = case_root / "cells" / "case_and2" / "char.toml"
    description.write_text(description.read_text().replace("[function]", 'window = {drive = 14}\n[function]'))
    with pytest.raises(cells.CellError, match="unknown window keys"):
        cells.load("case_and2", str(case_root), setup(), CORNER)


def test_missing_netlist_fails(case_root):
    os.remove(case_root / "cells" / "case_and2" / "case_and2.spice")
    with pytest.raises(cells.CellError, match="no extracted netlist"):
        cells.load("case_and2", str(case_root), setup(), CORNER)


def test_ifdef_chooses_the_ports():
    text = "module m (input A,\n`ifdef P\n inout VPWR,\n`else\n input Q,\n`endif\n output Y);\nendmodule\n"
    assert cells.verilog_ports(text, "m", ["P"]) == {"A": "input", "VPWR": "inout", "Y": "output"}
    assert cells.verilog_ports(text, "m") == {"A": "input", "Q": "input", "Y": "output"}


def test_midpoints_are_geometric(case_root):
    description = case_root / "cells" / "case_and2" / "char.toml"
    description.write_text(description.read_text().replace("[function]", 'grid = {midpoints = ["slews"]}\n[function]'))
    cell = cells.load("case_and2", str(case_root), setup(), CORNER)
    slews = setup()["grid"]["slews"]
    assert len(cell["grid"]["slews"]) == 2 * len(slews) - 1
    assert cell["grid"]["slews"][1] == pytest.approx((slews[0] * slews[1]) ** 0.5, rel=1e-5)


# Specify blocks

def test_committed_specify_blocks_follow_the_committed_liberty():
    libraries = [os.path.join(ROOT, "lib", f"selda_d3l__{corner}.lib") for corner in ("tt_025C_1v80", "ss_100C_1v60")]
    with open(os.path.join(ROOT, "Makefile")) as handle:
        cells_line = [line for line in handle if line.startswith("CELLS ")][0]
    for cell in cells_line.split(":=")[1].split():
        assert command.main(["specify", cell, "--lib"] + libraries) == 0, cell


def test_specify_takes_a_delay_that_only_the_slow_corner_exceeds(tmp_path):
    fast = state_cell()
    slow = state_cell()
    for arc in slow["outputs"][0]["arcs"]:
        for kind in ("cell_rise", "cell_fall"):
            arc[kind] = [[value * 10 for value in row] for row in arc[kind]]
    (tmp_path / "fast.lib").write_text(liberty.library("fast", CORNER, GRID, [fast], "tests"))
    (tmp_path / "slow.lib").write_text(liberty.library("slow", CORNER, GRID, [slow], "tests"))
    text = specify.block("case_th22", str(tmp_path / "fast.lib"), [str(tmp_path / "slow.lib")], 0.01, 0.001)
    assert "if (B) (A => Y) = (0.1000, 0.1000);" in text


def test_specify_arc_missing_in_another_corner_fails(tmp_path):
    whole = state_cell()
    short = state_cell()
    short["outputs"][0]["arcs"] = short["outputs"][0]["arcs"][:1]
    (tmp_path / "whole.lib").write_text(liberty.library("whole", CORNER, GRID, [whole], "tests"))
    (tmp_path / "short.lib").write_text(liberty.library("short", CORNER, GRID, [short], "tests"))
    with pytest.raises(specify.SpecifyError, match="B to Y when A is not in another corner"):
        specify.block("case_th22", str(tmp_path / "whole.lib"), [str(tmp_path / "short.lib")], 0.01, 0.001)


def edge_cell():
    """state_cell with an arc for each output edge, as char writes a cell with state."""
    cell = state_cell()
    arcs = []
    for arc in cell["outputs"][0]["arcs"]:
        arcs.append({key: value for key, value in arc.items() if "fall" not in key})
        arcs.append(dict({key: value for key, value in arc.items() if "rise" not in key}, when="!" + arc["when"]))
    cell["outputs"][0]["arcs"] = arcs
    return cell


def test_specify_of_edge_arcs_is_one_plain_path(tmp_path):
    cell = edge_cell()
    cell["outputs"][0]["arcs"][1]["cell_fall"] = [[0.5, 0.6], [0.7, 0.8]]
    (tmp_path / "edge.lib").write_text(liberty.library("edge", CORNER, GRID, [cell], "tests"))
    text = specify.block("case_th22", str(tmp_path / "edge.lib"), [], 0.01, 0.001)
    assert "        (A => Y) = (0.1000, 0.5000);\n        (B => Y) = (0.1000, 0.1000);\n" in text
    assert "if (" not in text


# A register's KO falls when KI rises and when it falls, under one condition:
# the path keeps the slower fall, in either order of the arcs
@pytest.mark.parametrize("falls", [(0.5, 0.7), (0.7, 0.5)])
def test_specify_keeps_the_slower_of_two_senses_under_one_condition(tmp_path, falls):
    cell = state_cell()
    table = lambda value: [[value, value + 0.1], [value + 0.2, value + 0.3]]
    base = {"pin": "A", "when": "B", "fall_transition": table(0.1), "fall_power": table(0.1)}
    cell["outputs"][0]["arcs"] = [dict(base, sense="negative_unate", cell_fall=table(falls[0])),
                                  dict(base, sense="positive_unate", cell_fall=table(falls[1]))]
    (tmp_path / "sense.lib").write_text(liberty.library("sense", CORNER, GRID, [cell], "tests"))
    text = specify.block("case_th22", str(tmp_path / "sense.lib"), [str(tmp_path / "sense.lib")], 0.01, 0.001)
    assert "        if (B) (A => Y) = 0.7000;\n" in text
    assert text.count("(A => Y)") == 1


# Datasheet

# Two rises of Y from A under two conditions, 0.2 and 0.5 fJ, and one fall
@pytest.mark.parametrize("rises", [(0.2, 0.5), (0.5, 0.2)])
def test_edge_power_takes_the_costliest_condition(tmp_path, rises):
    cell = state_cell()
    flat = lambda value: [[value, value], [value, value]]
    cell["outputs"][0]["arcs"] = [
        {"pin": "A", "sense": "positive_unate", "when": "B", "cell_rise": flat(0.1), "rise_transition": flat(0.1),
         "rise_power": flat(rises[0])},
        {"pin": "A", "sense": "negative_unate", "when": "!B", "cell_rise": flat(0.1), "rise_transition": flat(0.1),
         "rise_power": flat(rises[1])},
        {"pin": "A", "sense": "positive_unate", "when": "B", "cell_fall": flat(0.1), "fall_transition": flat(0.1),
         "fall_power": flat(0.3)}]
    (tmp_path / "power.lib").write_text(liberty.library("power", CORNER, GRID, [cell], "tests"))
    group = liberty.read_cell(str(tmp_path / "power.lib"), "case_th22")
    assert tables.edge_power(group, "Y", "A", 0.01, 0.001) == pytest.approx(0.8)
    assert tables.edge_power(group, "Y", "B", 0.01, 0.001) is None


def test_datasheet_rows_keep_their_columns_where_a_condition_has_a_bar():
    # d3lreg_1's conditions are sums of terms, as its committed datasheet shows
    with open(os.path.join(ROOT, "cells", "d3lreg_1", "datasheet.md")) as handle:
        text = handle.read()
    assert "\\|" in text
    widths = set()
    for line in text.splitlines():
        if line.startswith("| D0 rise to Q0") or line.startswith("| arc | output edge"):
            widths.add(len(re.split(r"(?<!\\)\|", line)))
    assert len(widths) == 1
    assert datasheet.escaped("!A&B | A&!B") == "!A&B \\| A&!B"


@pytest.mark.parametrize("order", [[("!A&!B", 0.01), ("A&B", 0.02)], [("A&B", 0.02), ("!A&!B", 0.01)]])
def test_datasheet_leakage_range_in_both_orders(tmp_path, order):
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "signoff", "d3l.limits.toml"), root / "signoff")
    (root / "cells" / "case_th22").mkdir(parents=True)
    (root / "cells" / "case_th22" / "char.toml").write_text('[function]\nY = "IQ"\n')
    (root / "lib").mkdir()
    for name in ("tt_025C_1v80", "ss_100C_1v60"):
        cell = dict(state_cell(), leakage=order)
        (root / "lib" / f"selda_d3l__{name}.lib").write_text(
            liberty.library(f"selda_d3l__{name}", dict(CORNER, name=name), GRID, [cell], "tests"))
    text = datasheet.write("case_th22", str(root), setup())
    assert "| tt_025C_1v80 | 15 | 10 to 20 |" in text
    assert "The cell is one hd row high." in text and "Both cells" not in text


def kit_cell():
    table = [[0.3, 0.4], [0.5, 0.6]]
    arcs = [{"pin": pin, "sense": "positive_unate", "cell_rise": table, "rise_transition": table,
             "cell_fall": table, "fall_transition": table, "rise_power": table, "fall_power": table}
            for pin in ("A", "B", "C")]
    return {"name": "sky130_fd_sc_hd__maj3_1", "area": 10.0, "footprint": "maj3", "supplies": ["VGND", "VPWR"],
            "slews": GRID["slews"], "loads": GRID["loads"], "leakage": [("!A", 0.01), ("A", 0.03)],
            "leakage_mean": 0.02,
            "inputs": [{"name": pin, "capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
                       for pin in ("A", "B", "C")],
            "outputs": [{"name": "X", "function": "(A&B) | (A&C) | (B&C)", "arcs": arcs}]}


def test_datasheet_of_a_cell_with_state_beside_its_kit_cell(tmp_path):
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "signoff", "d3l.limits.toml"), root / "signoff")
    (root / "cells" / "case_th22").mkdir(parents=True)
    (root / "cells" / "case_th22" / "char.toml").write_text(
        'neighbour = "sky130_fd_sc_hd__maj3_1"\n[function]\nY = "IQ"\n')
    (root / "lib" / "hdref").mkdir(parents=True)
    for name in ("tt_025C_1v80", "ss_100C_1v60"):
        cell = dict(edge_cell(), leakage=[("!A&B&!Y", 0.01), ("!A&B&Y", 0.02)])
        del cell["outputs"][0]["internal_node"]
        cell["outputs"][0]["function"] = "IQ"
        (root / "lib" / f"selda_d3l__{name}.lib").write_text(
            liberty.library(f"selda_d3l__{name}", dict(CORNER, name=name), GRID, [cell], "tests"))
        (root / "lib" / "hdref" / f"hdref__{name}.lib").write_text(
            liberty.library(f"hdref__{name}", dict(CORNER, name=name), GRID, [kit_cell()], "tests"))
    text = datasheet.write("case_th22", str(root), setup())
    assert "stands in for a C-element with its output X fed back to C" in text
    assert "Both cells are one hd row high." in text
    assert "\\" not in text
    assert "| H | H | - | H |" in text and "| L | H | - | N |" in text
    assert "| A rise to Y when B | rise | tt_025C_1v80 | 388 | 388 | 588 | 588 |" in text
    assert "| A fall to Y when !B | fall | tt_025C_1v80 | 388 | 388 | 588 | 588 |" in text
    assert "to Y when B | fall |" not in text
    assert "| A to Y | tt_025C_1v80 | 776 | 1.18e+03 |" in text
    assert "| !A&B&Y | 20 | 20 |" in text


def test_half_written_statetable_is_refused(case_root):
    description = case_root / "cells" / "case_and2" / "char.toml"
    description.write_text(description.read_text() + '\n[statetable]\nnodes = "IQ"\n')
    with pytest.raises(cells.CellError, match="statetable has no inputs"):
        cells.load("case_and2", str(case_root), setup(), CORNER)
