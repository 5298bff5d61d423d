# ==========================================================================
#  test_hold_core.py : held shares of hold_core.sp against a transient
# ==========================================================================
import itertools
import os
import re

import numpy
import pytest

from char import spice, state

from benchdecks import (bits, corner, figures, generator, header, netlists_or_schematics, operating_point_deck,
                        run_all, statetable, subcircuit_pins)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "hold_core.sp")
GENERATOR = os.path.join(ROOT, "bench", "hold_core.py")
EXTRACTED = os.path.join(ROOT, "build", "extracted")

CORNER = "tt_025C_1v80"
HOLD_TIME = 1e-6
MOVE = 10e-9
RAMP = 100e-12
TOLERANCE = 0.01
WORST = "static_hold_worst_frac"

MODULE = generator(GENERATOR)
COPIES = MODULE.copies(MODULE.HELD)
SHARES = MODULE.shares(MODULE.HELD)
NAMES = [name for name, _, _ in SHARES]
CELLS = sorted({f"{copy['cell']}_1" for copy in COPIES})
PINS = {f"{cell}_1": pins for cell, pins, _, _ in MODULE.HELD}
OWNERS = {name: (copy["name"], output) for copy in COPIES for output in copy["held"]
          for name, net, _ in SHARES if net == f"{output.lower()}_{copy['name']}"}


# --------------------------------------------------------------------------
#  Feedback devices of a schematic
# --------------------------------------------------------------------------

def devices(lines):
    """Each device line of a schematic: name, drain, gate and source."""
    found = {}
    for line in lines:
        match = re.match(r"(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S*fet", line)
        if match:
            found[match[1]] = match.group(2, 3, 4)
    return found


def feedback(lines, output):
    """Devices gated by an output whose channel ends on the node that drives it."""
    found = devices(lines)
    drivers = {gate for drain, gate, source in found.values() if output in (drain, source)}
    return {name for name, (drain, gate, source) in found.items() if gate == output and {drain, source} & drivers}


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def bench_deck(cells, folder, bench=BENCH):
    return operating_point_deck(bench, CORNER, cells, folder)


def schedule():
    """Each cell walks through its copies' held states in turn, one input move each MOVE, and holds each
    for HOLD_TIME after its last move: the walks of each cell, the most moves into a state and a slot's length."""
    walks = {}
    for cell, *_ in MODULE.HELD:
        table, outputs = statetable(f"{cell}_1")
        current, walks[cell] = None, []
        for copy in COPIES:
            if copy["cell"] != cell:
                continue
            target = (tuple(map(int, copy["vector"])),
                      tuple(int(copy["levels"][outputs[node]] == "high") for node in table["nodes"]))
            sources = state.starts(table, table["inputs"]) if current is None else [current]
            walks[cell].append((copy, state.walk(table, table["inputs"], sources, target)))
            current = target
    moves = max(len(vectors) - 1 for found in walks.values() for _, vectors in found)
    return walks, moves, moves * MOVE + HOLD_TIME


def transient_deck(cells, folder):
    """One copy of each cell through every held state of the bench: the deck, its length, and for each
    held output of each copy the time of the last move into its state and the end of its hold."""
    vdd = float(corner(CORNER)["vdd"])
    walks, moves, slot = schedule()
    lines = ["hold_core_tran: step-3 cells walked through their held states, each held for 1 us"]
    lines += header(CORNER, cells) + ["Vsupply vdd 0 {vdd}"]
    times, length = {}, max(len(found) for found in walks.values()) * slot
    for cell, pins, *_ in MODULE.HELD:
        inputs = statetable(f"{cell}_1")[0]["inputs"]
        points = {pin: [f"0 {vdd * walks[cell][0][1][0][place]:g}"] for place, pin in enumerate(inputs)}
        for index, (copy, vectors) in enumerate(walks[cell]):
            first = index * slot + (moves - len(vectors) + 1) * MOVE
            for step in range(1, len(vectors)):
                edge = first + (step - 1) * MOVE
                for place, pin in enumerate(inputs):
                    old, new = vdd * vectors[step - 1][place], vdd * vectors[step][place]
                    points[pin].append(f"{edge:.12g} {old:g} {edge + RAMP:.12g} {new:g}")
            for output in copy["held"]:
                times[copy["name"], output] = (index * slot + moves * MOVE, (index + 1) * slot)
        driven = {}
        for pin in inputs:
            source = f"{pin.lower()}_{cell}"
            lines.append(f"V{source} {source} 0 pwl({' '.join(points[pin])})")
            driven[pin] = source
        lines.append(f"X{cell} {' '.join(MODULE.connect(pins, driven, cell))} {cell}_1")
    saved = " ".join(sorted({f"v({output.lower()}_{cell})" for cell, _, _, outputs in MODULE.HELD
                             for output in outputs}))

    # Gear integration, because the trapezoidal rule left a set rail ringing by 0.05 V
    # from step to step for the 10 ns up to the next move.
    lines += [".option method=gear",
              ".control",
              "set num_threads=1",
              f"tran 1n {length:.12g} 0 {MOVE:g}",
              f"write hold_tran.raw v(vdd) {saved}",
              "quit",
              ".endc",
              ".end"]
    path = os.path.join(folder, "hold_tran.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, length, times


def held_shares(raw, length, times):
    """Each held output of each copy as a share of its rail, at the last move into its state and at the
    end of its hold."""
    vectors = spice.read_raw(raw)
    time = spice.vector(vectors, "time", raw)
    assert abs(time[-1] - length) < 1e-12, f"{raw}: ends at {time[-1]:g} s"
    vdd = spice.vector(vectors, "v(vdd)", raw)[-1]
    found = {}
    for copy in COPIES:
        for output in copy["held"]:
            wave = spice.vector(vectors, f"v({output.lower()}_{copy['cell']})", raw)
            levels = [numpy.interp(moment, time, wave) / vdd for moment in times[copy["name"], output]]
            if copy["levels"][output] == "low":
                levels = [1 - level for level in levels]
            found[copy["name"], output] = dict(zip(("start", "end"), levels))
    return found


# --------------------------------------------------------------------------
#  Runs, once for the module
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return netlists_or_schematics(EXTRACTED, CELLS)


@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    """The bench and the transient, run side by side: the logs, the transient's raw file, length and times."""
    folders = {name: str(tmp_path_factory.mktemp(f"hold_core_{name}")) for name in ("op", "tran")}
    transient, length, times = transient_deck(cells, folders["tran"])
    logs = run_all({"op": bench_deck(cells, folders["op"]), "tran": transient})
    return logs, os.path.join(folders["tran"], "hold_tran.raw"), length, times


@pytest.fixture(scope="module")
def held(runs):
    found = figures(runs[0]["op"])
    missing = [name for name in NAMES + [WORST] if name not in found]
    assert not missing, f"the bench printed no {', '.join(missing)}"
    return found


@pytest.fixture(scope="module")
def settled(runs):
    _, raw, length, times = runs
    found = held_shares(raw, length, times)
    return {name: found[owner] for name, owner in OWNERS.items()}


# --------------------------------------------------------------------------
#  The deck
# --------------------------------------------------------------------------

def test_deck_is_generated():
    with open(BENCH) as handle:
        assert handle.read() == MODULE.deck(), f"{BENCH}: run {GENERATOR} again"


@pytest.mark.parametrize("cell", CELLS)
def test_copies_follow_the_statetable(cell):
    table, outputs = statetable(cell)
    wanted = set()
    for vector in itertools.product((0, 1), repeat=len(table["inputs"])):
        values = dict(zip(table["inputs"], vector))
        kept = [node for place, node in enumerate(table["nodes"])
                if len({state.next_state(table, values, held)[place]
                        for held in itertools.product((0, 1), repeat=len(table["nodes"]))}) > 1]
        if not kept:
            continue
        for levels in itertools.product(("low", "high"), repeat=len(kept)):
            wanted.add((bits(vector), tuple(sorted(zip((outputs[node] for node in kept), levels)))))
    found = {(copy["vector"], tuple(sorted((output, copy["levels"][output]) for output in copy["held"])))
             for copy in COPIES if f"{copy['cell']}_1" == cell}
    assert found == wanted


@pytest.mark.parametrize("cell", CELLS)
def test_copies_set_the_other_rail(cell):
    table, outputs = statetable(cell)
    for copy in COPIES:
        if f"{copy['cell']}_1" != cell:
            continue
        values = dict(zip(table["inputs"], map(int, copy["vector"])))
        for place, node in enumerate(table["nodes"]):
            ends = {state.next_state(table, values, held)[place]
                    for held in itertools.product((0, 1), repeat=len(table["nodes"]))}
            if len(ends) == 1:
                assert copy["levels"][outputs[node]] == ("low", "high")[ends.pop()], copy["name"]


def test_share_names():
    assert len(NAMES) == len(set(NAMES)) == len(OWNERS) == 12 + 3 * 24
    found = {name: (net, level) for name, net, level in SHARES}
    assert found["hold_th33_011_low"] == ("y_th33_011_low", "low")
    assert found["hold_d3lreg_010_q1_high"] == ("q1_d3lreg_010_q1_high", "high")
    assert found["hold_d3lreg_001_q0_high_with_q1_low"] == ("q0_d3lreg_001_q0_high_q1_low", "high")
    assert found["hold_d3lreg_001_q1_low_with_q0_high"] == ("q1_d3lreg_001_q0_high_q1_low", "low")
    assert found["hold_d3lreg_rd0_110_q1_high_with_q0_low"] == ("q1_d3lreg_rd0_110_q0_low_q1_high", "high")


@pytest.mark.parametrize("cell", CELLS)
def test_instances_follow_the_schematic(cell):
    """Every copy's nets by the schematic's pin order: inputs at its vector, RST and supplies tied."""
    pins = subcircuit_pins(cell)
    assert pins == PINS[cell].split()
    with open(BENCH) as handle:
        placed = re.findall(rf"^X(\S+)\s+(.*)\s+{cell}\s*$", handle.read(), re.M)
    copies = {copy["name"]: copy for copy in COPIES if f"{copy['cell']}_1" == cell}
    assert sorted(name for name, _ in placed) == sorted(copies)
    rails = {"0": "0", "1": "vdd"}
    inputs = [pin for pin in pins if pin in ("A", "B", "C", "D0", "D1", "KI")]
    for name, nets in placed:
        nets = dict(zip(pins, nets.split()))
        for pin, bit in zip(inputs, copies[name]["vector"]):
            assert nets[pin] == rails[bit], f"{name}: {pin} on {nets[pin]}"
        for pin, tied in {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "RST": "0"}.items():
            if pin in pins:
                assert nets[pin] == tied, f"{name}: {pin} on {nets[pin]}"


def test_reset_variants_run_as_d3lreg_with_rst_low():
    plain, _ = statetable("d3lreg_1")
    for cell in ("d3lreg_r0_1", "d3lreg_rd0_1"):
        table, _ = statetable(cell)
        assert table["inputs"] == plain["inputs"]
        for vector in itertools.product((0, 1), repeat=len(plain["inputs"])):
            values = dict(zip(plain["inputs"], vector))
            for held in itertools.product((0, 1), repeat=len(plain["nodes"])):
                assert state.next_state(table, values, held) == state.next_state(plain, values, held)


# --------------------------------------------------------------------------
#  Operating point against the transient
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_transient_starts_in_held_state(settled, name):
    assert settled[name]["start"] > 0.99, f"copy {name} is not in its state before the last move"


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

@pytest.mark.parametrize("cell, output", [("th33_1", "Y"), ("d3lreg_1", "Q0"), ("d3lreg_1", "Q1")])
def test_no_feedback_fails_the_row(tmp_path, cell, output):
    schematic = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    if not os.path.exists(schematic):
        pytest.fail(f"{schematic}: no schematic of {cell} yet")
    with open(schematic) as handle:
        lines = handle.read().splitlines()
    cut = feedback(lines, output)
    assert len(cut) == 2, f"{schematic}: {sorted(cut)} are gated by {output} and end on its driver's input"
    kept = [line for line in lines if line.split()[:1] not in [[name] for name in cut]]
    path = tmp_path / f"{cell}_no_feedback_{output.lower()}.cdl"
    path.write_text("\n".join(kept) + "\n")

    # Only the cut cell is placed, so that no other cell's figure hides its loss.
    bench = tmp_path / "hold_core.sp"
    bench.write_text(MODULE.deck(held=[entry for entry in MODULE.HELD if f"{entry[0]}_1" == cell]))
    found = figures(spice.run(bench_deck([str(path)], str(tmp_path), str(bench)), str(tmp_path)))
    assert found.get(WORST) is not None, "the bench printed no figure without feedback"
    assert found[WORST] < 0.5
    own = [name for name, net, _ in SHARES if name in found and net.startswith(output.lower() + "_")]
    other = [name for name in found if name.startswith("hold_") and name not in own]
    assert min(found[name] for name in own) == found[WORST]
    assert all(found[name] > 0.9 for name in other), "the other rail lost its state too"
