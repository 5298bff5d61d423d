# ==========================================================================
#  test_hold_th22.py : held shares of hold_th22.sp against a transient
# ==========================================================================
import os
import re

import pytest

from char import spice

from benchdecks import corner, figures, header, held_levels, operating_point_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "hold_th22.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "th22_1", "th22_1.cdl")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "th22_1.spice")

CORNER = "tt_025C_1v80"
HOLD_TIME = 1e-6
EDGE = 10e-9
RAMP = 100e-12
TOLERANCE = 0.01

# Copies as the bench names them: holding vector (A, B) and held level
COPIES = {
    "01_high": ((0, 1), 1),
    "01_low":  ((0, 1), 0),
    "10_high": ((1, 0), 1),
    "10_low":  ((1, 0), 0),
}
SHARES = [f"hold_{name}" for name in COPIES]
WORST = "static_hold_worst_frac"


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------

def netlist():
    if not os.path.exists(EXTRACTED):
        pytest.fail(f"{EXTRACTED}: no extracted th22_1; run make extract")
    if os.path.exists(SCHEMATIC) and os.path.getmtime(EXTRACTED) < os.path.getmtime(SCHEMATIC):
        pytest.fail(f"{EXTRACTED}: older than the schematic; run make extract")
    return EXTRACTED


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def bench_deck(cell, folder):
    return operating_point_deck(BENCH, CORNER, [cell], folder)


def drive(level_start, level_end, vdd):
    start = level_start * vdd
    end = level_end * vdd
    return f"pwl(0 {start} {EDGE:g} {start} {EDGE + RAMP:g} {end})"


def transient_deck(cell, folder):
    """Each copy starts in its held state (11 or 00), then takes its vector."""
    vdd = float(corner(CORNER)["vdd"])
    lines = ["hold_tran: th22_1 held for 1 us after 11 or 00"] + header(CORNER, [cell])
    lines.append("Vsupply vdd 0 {vdd}")
    for name, ((a, b), level) in COPIES.items():
        lines += [f"Va_{name} a_{name} 0 {drive(level, a, vdd)}",
                  f"Vb_{name} b_{name} 0 {drive(level, b, vdd)}",
                  f"X{name} a_{name} b_{name} 0 0 vdd vdd y{name} th22_1"]
    outputs = " ".join(f"v(y{name})" for name in COPIES)
    lines += [".control",
              "set num_threads=1",
              f"tran 1n {HOLD_TIME:g}",
              f"write hold_tran.raw v(vdd) {outputs}",
              "quit",
              ".endc",
              ".end"]
    path = os.path.join(folder, "hold_tran.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# --------------------------------------------------------------------------
#  Runs, once for the module
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    return netlist()


@pytest.fixture(scope="module")
def held(cell, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("hold_op"))
    log = spice.run(bench_deck(cell, folder), folder)
    found = figures(log)
    missing = [name for name in SHARES + [WORST] if name not in found]
    assert not missing, f"{cell}: the bench printed no {', '.join(missing)}"
    return found


@pytest.fixture(scope="module")
def settled(cell, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("hold_tran"))
    spice.run(transient_deck(cell, folder), folder)
    outputs = {name: (f"y{name}", level == 1) for name, (_, level) in COPIES.items()}
    return held_levels(os.path.join(folder, "hold_tran.raw"), outputs, EDGE, HOLD_TIME)


# --------------------------------------------------------------------------
#  Operating point against the transient
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(COPIES))
def test_transient_starts_in_held_state(settled, cell, name):
    assert settled[name]["start"] > 0.99, f"{cell}: copy {name} is not in its state before the edge"


@pytest.mark.parametrize("name", list(COPIES))
def test_operating_point_matches_transient(held, settled, cell, name):
    op = held[f"hold_{name}"]
    tran = settled[name]["end"]
    assert abs(tran - op) <= TOLERANCE * abs(op), \
        f"{cell}: copy {name} holds {tran:.6f} after {HOLD_TIME:g} s, the operating point {op:.6f}"


def test_worst_matches_transient(held, settled, cell):
    tran = min(entry["end"] for entry in settled.values())
    assert held[WORST] == min(held[name] for name in SHARES)
    assert abs(tran - held[WORST]) <= TOLERANCE * abs(held[WORST]), \
        f"{cell}: least share {tran:.6f} after {HOLD_TIME:g} s, the operating point {held[WORST]:.6f}"


# --------------------------------------------------------------------------
#  Without feedback
# --------------------------------------------------------------------------

def test_no_feedback_fails_the_row(tmp_path):
    # feedback pair cut, as in the fault th22_no_feedback
    with open(SCHEMATIC) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not re.match(r"XM[NP]3\s", line)]
    assert len(lines) - len(kept) == 2, f"{SCHEMATIC}: XMN3 and XMP3 not found"
    cut = tmp_path / "th22_1_no_feedback.cdl"
    cut.write_text("\n".join(kept) + "\n")
    log = spice.run(bench_deck(str(cut), str(tmp_path)), str(tmp_path))
    worst = figures(log).get(WORST)
    assert worst is not None, "the bench printed no figure without feedback"
    assert worst < 0.5
