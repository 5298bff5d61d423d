# ==========================================================================
#  test_block_check.py : check_block.tcl on small databases and the block
# ==========================================================================
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "block", "check_block.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "block")
MAKE_CASE = os.path.join(CASES, "make_case.tcl")
STAGE = os.path.join(CASES, "stage.v")
BLOCK_DB = os.path.join(ROOT, "build", "block", "6_final.odb")
BLOCK_VERILOG = os.path.join(ROOT, "block", "d3l_stage.v")


def openroad(script, environment):
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", script],
                          env=dict(os.environ, **environment), cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def check(database, verilog):
    return openroad(CHECK, {"BLOCK_DB": str(database), "BLOCK_VERILOG": str(verilog)})


def failure(done):
    """The check's own line, after it failed."""
    # OpenROAD writes Tcl's stderr to its stdout
    output = done.stdout + done.stderr
    assert done.returncode == 1, output
    lines = [line for line in output.splitlines() if line.startswith("check_block:")]
    assert len(lines) == 1, output
    return lines[0]


# --------------------------------------------------------------------------
#  Cases
# --------------------------------------------------------------------------

def stage_text():
    with open(STAGE) as handle:
        return handle.read()


def netlist(tmp_path, text, name="case.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def database(tmp_path, verilog=STAGE, unrouted="", extra="", source=None, touched=""):
    """A database linked from verilog with stand-in routes, or a copy of source."""
    path = tmp_path / "case.odb"
    environment = {"CASE_DB": str(path), "CASE_UNROUTED": unrouted, "CASE_EXTRA": extra, "CASE_TOUCHED": touched}
    if source:
        environment["CASE_FROM"] = str(source)
    else:
        environment.update(CASE_VERILOG=str(verilog), CASE_TOP="stage")
    done = openroad(MAKE_CASE, environment)
    if done.returncode != 0 or not path.exists():
        pytest.fail(f"make_case: {done.stderr.strip()}")
    return path


def with_instance(text, line):
    """The stage with one more instance line before endmodule."""
    return text.replace("\nendmodule", f"    {line}\nendmodule")


@pytest.fixture
def block():
    if not os.path.exists(BLOCK_DB):
        pytest.fail(f"{BLOCK_DB}: no routed block; run make block")
    return BLOCK_DB


# --------------------------------------------------------------------------
#  Small databases
# --------------------------------------------------------------------------

def test_clean_stage_passes(tmp_path):
    done = check(database(tmp_path), STAGE)
    assert done.returncode == 0, done.stderr
    assert "5 instances (and 0 taps and fill), 9 signal nets routed" in done.stdout


def test_taps_and_fill_are_excepted(tmp_path):
    text = stage_text()
    for master, name in (("tapvpwrvgnd_1", "tap_0"), ("fill_1", "fill_0"), ("fill_8", "fill_1")):
        text = with_instance(text, f"sky130_fd_sc_hd__{master} {name} ();")
    done = check(database(tmp_path, netlist(tmp_path, text)), STAGE)
    assert done.returncode == 0, done.stderr
    assert "5 instances (and 3 taps and fill)" in done.stdout


def test_extra_kit_buffer_fails(tmp_path):
    text = stage_text().replace("spacer_a, spacer_and;", "spacer_a, spacer_and, spacer_buffered;")
    text = text.replace(".B(spacer_and), .Y(done)", ".B(spacer_buffered), .Y(done)")
    text = with_instance(text, "sky130_fd_sc_hd__buf_1 extra_buffer (.A(spacer_and), .X(spacer_buffered));")
    line = failure(check(database(tmp_path, netlist(tmp_path, text)), STAGE))
    assert "instances not in the Verilog (1): extra_buffer (sky130_fd_sc_hd__buf_1)" in line


def test_antenna_diode_fails(tmp_path):
    text = with_instance(stage_text(), "sky130_fd_sc_hd__diode_2 extra_diode (.DIODE(spacer_a));")
    line = failure(check(database(tmp_path, netlist(tmp_path, text)), STAGE))
    assert "extra_diode (sky130_fd_sc_hd__diode_2)" in line


def test_swapped_master_fails(tmp_path):
    text = stage_text().replace("xnor2_1    done_a ", "sky130_fd_sc_hd__xnor2_1 done_a ")
    line = failure(check(database(tmp_path, netlist(tmp_path, text)), STAGE))
    assert "instances with another master (1): done_a is sky130_fd_sc_hd__xnor2_1, not xnor2_1" in line


def test_swapped_inputs_fail(tmp_path):
    text = stage_text().replace("done_a   (.A(a_t), .B(a_f)", "done_a   (.A(a_f), .B(a_t)")
    line = failure(check(database(tmp_path, netlist(tmp_path, text)), STAGE))
    assert "pins on another net (2): done_a/A on a_f, not a_t, done_a/B on a_t, not a_f" in line


def test_missing_instance_fails(tmp_path):
    text = stage_text().replace("    th22_1     tree     (.A(spacer_a), .B(spacer_and), .Y(done));\n", "")
    line = failure(check(database(tmp_path, netlist(tmp_path, text)), STAGE))
    assert "instances missing from the database (1): tree (th22_1)" in line


def test_renamed_instance_fails(tmp_path):
    text = stage_text().replace(" tree ", " tree_0 ")
    line = failure(check(database(tmp_path, netlist(tmp_path, text)), STAGE))
    assert "tree_0 (th22_1)" in line
    assert "tree (th22_1)" in line


def test_dont_touch_instance_fails(tmp_path):
    line = failure(check(database(tmp_path, touched="tree"), STAGE))
    assert line.endswith("instances left dont_touch (1): tree")


def test_unrouted_net_fails(tmp_path):
    line = failure(check(database(tmp_path, unrouted="spacer_a"), STAGE))
    assert line.endswith("unrouted signal nets (1): spacer_a")


def test_single_pin_net_needs_no_route(tmp_path):
    text = stage_text().replace("spacer_a, spacer_and;", "spacer_a, spacer_and, spare;")
    text = text.replace(".C(a_t), .D(b_t)", ".C(spare), .D(b_t)")
    path = netlist(tmp_path, text)
    done = check(database(tmp_path, path, unrouted="spare"), path)
    assert done.returncode == 0, done.stderr


# --------------------------------------------------------------------------
#  Inputs the check cannot use
# --------------------------------------------------------------------------

def test_missing_database_fails(tmp_path):
    line = failure(check(tmp_path / "6_final.odb", STAGE))
    assert "no such database" in line


def test_unreadable_database_fails(tmp_path):
    path = tmp_path / "6_final.odb"
    path.write_bytes(bytes(range(256)) * 16)
    line = failure(check(path, STAGE))
    assert "cannot be read" in line


def test_missing_verilog_fails(tmp_path):
    line = failure(check(database(tmp_path), tmp_path / "stage.v"))
    assert "no such Verilog file" in line


def test_verilog_without_instance_fails(tmp_path):
    text = "module stage (input a, output y);\n    wire n;\nendmodule\n"
    line = failure(check(database(tmp_path), netlist(tmp_path, text)))
    assert "module stage" in line and "has no instance" in line


def test_verilog_without_top_fails(tmp_path):
    text = stage_text().replace("module stage (", "module other (")
    line = failure(check(database(tmp_path), netlist(tmp_path, text)))
    assert "no module stage" in line


def test_two_instances_in_one_statement_fail(tmp_path):
    text = stage_text().replace(".Y(spacer_and));", ".Y(spacer_and)), done_b (.A(b_t), .B(b_f), .Y());")
    line = failure(check(database(tmp_path), netlist(tmp_path, text)))
    assert "cannot read" in line


def test_positional_connection_fails(tmp_path):
    text = stage_text().replace("(.A(spacer_a), .B(spacer_and), .Y(done))", "(spacer_a, spacer_and, done)")
    line = failure(check(database(tmp_path), netlist(tmp_path, text)))
    assert "cannot read connection of tree" in line


def test_behavioural_verilog_fails(tmp_path):
    text = with_instance(stage_text(), "always @(a_t) begin end")
    line = failure(check(database(tmp_path), netlist(tmp_path, text)))
    assert "cannot read" in line


def test_unset_database_fails():
    done = openroad(CHECK, {"BLOCK_DB": "", "BLOCK_VERILOG": STAGE})
    assert "BLOCK_DB is not set" in failure(done)


# --------------------------------------------------------------------------
#  The routed block
# --------------------------------------------------------------------------

def test_routed_block_passes(block):
    done = check(block, BLOCK_VERILOG)
    assert done.returncode == 0, done.stderr
    assert "49 instances" in done.stdout


def test_routed_block_with_kit_buffer_fails(tmp_path, block):
    line = failure(check(database(tmp_path, source=block, extra="sky130_fd_sc_hd__buf_1 extra_buffer"),
                         BLOCK_VERILOG))
    assert "extra_buffer (sky130_fd_sc_hd__buf_1)" in line


def test_routed_block_with_unrouted_net_fails(tmp_path, block):
    line = failure(check(database(tmp_path, source=block, unrouted="spacer[4]"), BLOCK_VERILOG))
    assert line.endswith("unrouted signal nets (1): spacer[4]")
