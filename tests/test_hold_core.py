# ==========================================================================
#  test_hold_core.py : held shares of hold_core.sp against a transient
# ==========================================================================
import os
import re

import pytest

from char import spice

from benchdecks import corner, figures, generator, header, held_levels, netlists, operating_point_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "hold_core.sp")
GENERATOR = os.path.join(ROOT, "bench", "hold_core.py")
EXTRACTED = os.path.join(ROOT, "build", "extracted")

CORNER = "tt_025C_1v80"
HOLD_TIME = 1e-6
EDGE = 10e-9
RAMP = 100e-12
TOLERANCE = 0.01
WORST = "static_hold_worst_frac"

MODULE = generator(GENERATOR)
COPIES = MODULE.copies(MODULE.HELD)
CELLS = sorted({f"{cell}_1" for cell, *_ in COPIES})


def share_name(cell, vector, state):
    return f"hold_{cell}_{vector}_{state}"


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def bench_deck(cells, folder):
    return operating_point_deck(BENCH, CORNER, cells, folder)


def transient_deck(cells, folder):
    """Each copy starts in its held state (all inputs at it), then takes its vector."""
    vdd = float(corner(CORNER)["vdd"])
    lines = ["hold_core_tran: step-3 cells held for 1 us after all ones or all zeros"] + header(CORNER, cells)
    lines.append("Vsupply vdd 0 {vdd}")
    for cell, vector, state, output in COPIES:
        start = vdd if state == "high" else 0
        pins = []
        for index, bit in enumerate(vector):
            net = f"in{index}_{output}"
            end = vdd * int(bit)
            lines.append(f"V{net} {net} 0 pwl(0 {start} {EDGE:g} {start} {EDGE + RAMP:g} {end})")
            pins.append(net)
        lines.append(f"X{output} {' '.join(pins)} 0 0 vdd vdd {output} {cell}_1")
    saved = " ".join(f"v({output})" for *_, output in COPIES)
    lines += [".control",
              "set num_threads=1",
              f"tran 1n {HOLD_TIME:g}",
              f"write hold_tran.raw v(vdd) {saved}",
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
def cells():
    return netlists(EXTRACTED, CELLS)


@pytest.fixture(scope="module")
def held(cells, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("hold_core_op"))
    found = figures(spice.run(bench_deck(cells, folder), folder))
    missing = [name for name in [share_name(*copy[:3]) for copy in COPIES] + [WORST] if name not in found]
    assert not missing, f"the bench printed no {', '.join(missing)}"
    return found


@pytest.fixture(scope="module")
def settled(cells, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("hold_core_tran"))
    spice.run(transient_deck(cells, folder), folder)
    outputs = {share_name(cell, vector, state): (output, state == "high") for cell, vector, state, output in COPIES}
    return held_levels(os.path.join(folder, "hold_tran.raw"), outputs, EDGE, HOLD_TIME)


NAMES = [share_name(*copy[:3]) for copy in COPIES]


# --------------------------------------------------------------------------
#  The deck
# --------------------------------------------------------------------------

def test_deck_is_generated():
    with open(BENCH) as handle:
        assert handle.read() == MODULE.deck(), f"{BENCH}: run {GENERATOR} again"


def test_every_mixed_vector_in_both_states():
    for cell, inputs in MODULE.HELD:
        found = {(vector, state) for name, vector, state, _ in COPIES if name == cell}
        mixed = {format(value, f"0{len(inputs)}b") for value in range(1, (1 << len(inputs)) - 1)}
        assert found == {(vector, state) for vector in mixed for state in ("high", "low")}


# --------------------------------------------------------------------------
#  Operating point against the transient
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_transient_starts_in_held_state(settled, name):
    assert settled[name]["start"] > 0.99, f"copy {name} is not in its state before the edge"


@pytest.mark.parametrize("name", NAMES)
def test_operating_point_matches_transient(held, settled, name):
    op = held[name]
    tran = settled[name]["end"]
    assert abs(tran - op) <= TOLERANCE * abs(op), \
        f"copy {name} holds {tran:.6f} after {HOLD_TIME:g} s, the operating point {op:.6f}"


def test_worst_matches_transient(held, settled):
    tran = min(entry["end"] for entry in settled.values())
    assert held[WORST] == min(held[name] for name in NAMES)
    assert abs(tran - held[WORST]) <= TOLERANCE * abs(held[WORST]), \
        f"least share {tran:.6f} after {HOLD_TIME:g} s, the operating point {held[WORST]:.6f}"


# --------------------------------------------------------------------------
#  Without feedback
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_no_feedback_fails_the_row(tmp_path, cell):
    # Devices gated by Y are the feedback pair; the inverter is gated by yb.
    schematic = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    with open(schematic) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not re.match(r"X\S+\s+\S+\s+Y\s", line)]
    assert len(lines) - len(kept) == 2, f"{schematic}: not exactly two devices gated by Y"
    cut = tmp_path / f"{cell}_no_feedback.cdl"
    cut.write_text("\n".join(kept) + "\n")
    log = spice.run(bench_deck([str(cut)], str(tmp_path)), str(tmp_path))
    worst = figures(log).get(WORST)
    assert worst is not None, "the bench printed no figure without feedback"
    assert worst < 0.5
