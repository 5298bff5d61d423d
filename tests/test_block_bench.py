# ==========================================================================
#  test_block_bench.py : d3l_stage_tb on the stage and planted faults
# ==========================================================================
import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "block", "d3l_stage_tb.v")
STAGE = os.path.join(ROOT, "block", "d3l_stage.v")
PAIRS = ("and0", "and1", "or0", "or1", "vote", "xor0", "xor1", "carry")
SLOW = {pair: os.path.join(ROOT, "block", "slow", f"{pair}.sdf") for pair in PAIRS}
MODELS = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v")))

# The bench's own time-out counts steps; this only stops a hung simulator
GUARD = 60

FAILED = re.compile(r"^d3l_stage_tb: \d+ (of 32 )?tokens, [1-9]\d* errors", re.M)

# Planted faults: the line of d3l_stage.v, its replacement, the words the
# bench must print and the delays it runs with (None for the models' own)
FAULTS = {
    "or0_rails_crossed": (
        "d3l34w22_1 or_t0 (.A(held_a_t[0]), .B(held_b_t[0]), .C(held_a_f[0]), .D(held_b_f[0]), .Y(or_t[0]));\n"
        "    d3l22_1    or_f0 (.A(held_a_f[0]), .B(held_b_f[0]), .Y(or_f[0]));",
        "d3l34w22_1 or_t0 (.A(held_a_t[0]), .B(held_b_t[0]), .C(held_a_f[0]), .D(held_b_f[0]), .Y(or_f[0]));\n"
        "    d3l22_1    or_f0 (.A(held_a_f[0]), .B(held_b_f[0]), .Y(or_t[0]));",
        "or[0] is 1 for a 00 b 00, expected 0",
        None,
    ),
    "vote_f_and_for_or": (
        "d3l34w22_1 vote_f2 (.A(two_f), .B(pair_f), .C(two_f), .D(pair_f), .Y(vote_f));",
        "d3l22_1    vote_f2 (.A(two_f), .B(pair_f), .Y(vote_f));",
        "vote is 00, not data",
        None,
    ),
    "b1_detector_stuck_at_spacer": (
        "xnor2_1 done_b1 (.A(held_b_t[1]), .B(held_b_f[1]), .Y(spacer[3]));",
        "xnor2_1 done_b1 (.A(held_b_f[1]), .B(held_b_f[1]), .Y(spacer[3]));",
        "time-out, done is 1",
        None,
    ),
    "level2_cut": (
        "th22_1 tree_4 (.A(level1[0]), .B(level1[1]), .Y(level2[0]));",
        "th22_1 tree_4 (.A(level1[0]), .B(level1[1]), .Y());",
        "time-out, done is x",
        None,
    ),
    "a0_detector_on_a1": (
        "xnor2_1 done_a0 (.A(held_a_t[0]), .B(held_a_f[0]), .Y(spacer[0]));",
        "xnor2_1 done_a0 (.A(held_a_t[1]), .B(held_a_f[1]), .Y(spacer[0]));",
        "before the last input",
        None,
    ),
    "xor0_rails_crossed": (
        "d3l12_1    xor_t0   (.A(only_a[0]), .B(only_b[0]), .Y(xor_t[0]));\n"
        "    d3l12_1    xor_f0   (.A(both[0]), .B(neither[0]), .Y(xor_f[0]));",
        "d3l12_1    xor_t0   (.A(only_a[0]), .B(only_b[0]), .Y(xor_f[0]));\n"
        "    d3l12_1    xor_f0   (.A(both[0]), .B(neither[0]), .Y(xor_t[0]));",
        "xor[0] is 1 for a 00 b 00, expected 0",
        None,
    ),
    "carry_t_on_and1": (
        "d3l23_1    carry_t0 (.A(held_a_t[1]), .B(held_b_t[1]), .C(and_t[0]), .Y(carry_t));",
        "d3l23_1    carry_t0 (.A(held_a_t[1]), .B(held_b_t[1]), .C(and_t[1]), .Y(carry_t));",
        "carry is 00, not data",
        None,
    ),
    "xor1_product_on_a0": (
        "d3l22_1    only_b1  (.A(held_a_f[1]), .B(held_b_t[1]), .Y(only_b[1]));",
        "d3l22_1    only_b1  (.A(held_a_f[0]), .B(held_b_t[1]), .Y(only_b[1]));",
        "xor[1] is 00, not data",
        None,
    ),
    "carry_detector_stuck_at_spacer": (
        "xnor2_1 done_carry (.A(carry_t), .B(carry_f), .Y(spacer[11]));",
        "xnor2_1 done_carry (.A(carry_t), .B(carry_t), .Y(spacer[11]));",
        "time-out, done is 1",
        None,
    ),
    # With the models' delays an output pair settles before done, so these
    # faults are only seen with the pair's gates slowed
    "vote_left_out_of_completion": (
        "xnor2_1 done_vote (.A(vote_t), .B(vote_f), .Y(spacer[8]));",
        "xnor2_1 done_vote (.A(held_a_t[1]), .B(held_a_f[1]), .Y(spacer[8]));",
        "vote is 11, not data",
        SLOW["vote"],
    ),
    "xor1_left_out_of_completion": (
        "xnor2_1 done_xor1 (.A(xor_t[1]), .B(xor_f[1]), .Y(spacer[10]));",
        "xnor2_1 done_xor1 (.A(held_b_t[1]), .B(held_b_f[1]), .Y(spacer[10]));",
        "xor[1] is 00, not data",
        SLOW["xor1"],
    ),
    "carry_left_out_of_completion": (
        "xnor2_1 done_carry (.A(carry_t), .B(carry_f), .Y(spacer[11]));",
        "xnor2_1 done_carry (.A(and_t[0]), .B(and_f[0]), .Y(spacer[11]));",
        "carry is 00, not data",
        SLOW["carry"],
    ),
    "second_branch_cut": (
        "th22_1 tree_6 (.A(level2[0]), .B(level2[1]), .Y(done));",
        "th22_1 tree_6 (.A(level2[0]), .B(level2[0]), .Y(done));",
        "xor[0] is 00, not data",
        SLOW["xor0"],
    ),
    "th33_third_input_cut": (
        "th33_1 tree_3 (.A(spacer[9]), .B(spacer[10]), .C(spacer[11]), .Y(level1[3]));",
        "th33_1 tree_3 (.A(spacer[9]), .B(spacer[10]), .C(spacer[10]), .Y(level1[3]));",
        "carry is 00, not data",
        SLOW["carry"],
    ),
    # Register bits: KI tied to one level, the wrong reset variant, reset
    # inputs cut, and crossed rails
    "reg_a0_ki_high": (
        "d3lreg_1     reg_a0 (.D0(a_f[0]), .D1(a_t[0]), .KI(ki),",
        "d3lreg_1     reg_a0 (.D0(a_f[0]), .D1(a_t[0]), .KI(1'b1),",
        "time-out, done is 1 and ko 0100",
        None,
    ),
    "reg_b0_ki_low": (
        "d3lreg_r0_1  reg_b0 (.D0(b_f[0]), .D1(b_t[0]), .KI(ki),",
        "d3lreg_r0_1  reg_b0 (.D0(b_f[0]), .D1(b_t[0]), .KI(1'b0),",
        "time-out, done is",
        None,
    ),
    "reg_b1_reset_to_spacer": (
        "d3lreg_rd0_1 reg_b1",
        "d3lreg_r0_1  reg_b1",
        "ko is 1111 after reset, expected 1101",
        None,
    ),
    "reg_b1_reset_cut": (
        ".RST(rst), .KO(ko[1])",
        ".RST(1'b0), .KO(ko[1])",
        "ko is 1111 after reset, expected 1101",
        None,
    ),
    "reg_b0_reset_cut": (
        ".RST(rst), .KO(ko[0])",
        ".RST(1'b0), .KO(ko[0])",
        "ko is",
        None,
    ),
    "reg_a1_rails_crossed": (
        ".D0(a_f[1]), .D1(a_t[1])",
        ".D0(a_t[1]), .D1(a_f[1])",
        "or[1] is 1 for a 00 b 00, expected 0",
        None,
    ),
}

# Faults the bench should catch and does not, with the reason
MISSES = {
    "reg_b0_reset_cut": "reset holds D = KI = 0, which takes reg_b0 to the all-zero spacer with or without "
                        "its RST, so the bench cannot see the cut",
}


# --------------------------------------------------------------------------
#  Running the bench
# --------------------------------------------------------------------------

def run_bench(netlist, folder, delays=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")
    image = os.path.join(folder, "d3l_stage_tb.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", image, BENCH, netlist] + MODELS,
                           capture_output=True, text=True, timeout=GUARD)
    if built.returncode != 0:
        pytest.fail(f"iverilog: {built.stdout}{built.stderr}")
    command = ["vvp", "-n", image] + ([f"+sdf={delays}"] if delays else [])
    return subprocess.run(command, capture_output=True, text=True, timeout=GUARD)


def planted(folder, fault):
    found, replacement, _, _ = FAULTS[fault]
    with open(STAGE) as handle:
        text = handle.read()
    assert text.count(found) == 1, f"{fault}: the line to replace is not in d3l_stage.v exactly once"
    netlist = folder / f"d3l_stage_{fault}.v"
    netlist.write_text(text.replace(found, replacement))
    return str(netlist)


# --------------------------------------------------------------------------
#  Tests
# --------------------------------------------------------------------------

@pytest.mark.parametrize("slow", [None] + sorted(SLOW))
def test_stage_passes(tmp_path, slow):
    delays = SLOW.get(slow)
    done = run_bench(STAGE, str(tmp_path), delays)
    assert done.returncode == 0, done.stdout + done.stderr
    result = "d3l_stage_tb: 32 tokens, 0 errors" + (f" with {delays}" if delays else "")
    assert done.stdout.strip().splitlines() == [result]


@pytest.mark.parametrize("fault", [
    pytest.param(fault, marks=pytest.mark.xfail(strict=True, reason=MISSES[fault])) if fault in MISSES else fault
    for fault in sorted(FAULTS)])
def test_planted_fault_fails(tmp_path, fault):
    _, _, words, delays = FAULTS[fault]
    done = run_bench(planted(tmp_path, fault), str(tmp_path), delays)
    assert done.returncode != 0, done.stdout
    assert words in done.stdout, done.stdout
    assert FAILED.search(done.stdout), done.stdout
