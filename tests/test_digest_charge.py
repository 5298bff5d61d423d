# ==========================================================================
#  test_digest_charge.py : the AND charge digest and the d3l34w22 study
# ==========================================================================
import glob
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from char import spice
from digest import charge, strips
from digest.__main__ import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STUDY = os.path.join(ROOT, "bench", "study")
DECK = os.path.join(STUDY, "and_study.sp")
BENCH = os.path.join(ROOT, "bench", "and.sp")
STAND_INS = os.path.join(CASES, "and_cells.sp")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
WINNER = os.path.join(STUDY, "d3l34w22_staggered.cdl")
CANDIDATES = sorted(glob.glob(os.path.join(STUDY, "d3l34w22_*.cdl")))
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}

# The deck's timing and sequence, written out here by hand
START = 2e-9
PHASE = 3e-9
VDD = 1.8
DE_BRUIJN = ["00", "00", "01", "00", "10", "00", "11", "01", "01", "10", "01", "11", "10", "10", "11", "11"]
SEQUENCE = ["11", "11"] + DE_BRUIJN + ["11"] + DE_BRUIJN
FIRST_PASS = list(range(2, 18))
SECOND_PASS = list(range(19, 35))
FIGURE = re.compile(r"^\w+ = ", re.M)


def edge(phase):
    return START + phase * PHASE


def extracted(cell):
    path = os.path.join(EXTRACTED, f"{cell}.spice")
    if not os.path.exists(path):
        pytest.fail(f"{path}: no extracted {cell}; run make extract")
    return path


# --------------------------------------------------------------------------
#  Synthetic traces
# --------------------------------------------------------------------------

def write_raw(path, names, columns):
    """A binary ngspice raw file of the given vectors, time first."""
    points = len(columns[0])
    head = ["Title: synthetic AND trace", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    body = numpy.column_stack(columns).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(head) + "\nBinary:\n").encode("ascii") + body)


def levels(copy):
    """Level of each rail, Z0, Z1 and done in each phase."""
    phases = []
    for token, data in enumerate(SEQUENCE):
        a, b = int(data[0]), int(data[1])
        phases.append({"a0": 1 - a, "a1": a, "b0": 1 - b, "b1": b, "z1": a * b, "z0": 1 - a * b, "done": 0})
        spacer = (token + 1) % 2 if copy == "dual" else 0
        phases.append({"a0": spacer, "a1": spacer, "b0": spacer, "b1": spacer, "z0": spacer, "z1": spacer,
                       "done": 1})
    return phases


def steps(start, values, delay, ramp):
    """Breakpoints of a node that leaves its start level and takes each phase's level."""
    points = [(0.0, start * VDD)]
    previous = start
    for phase, value in enumerate(values):
        if value != previous:
            points += [(edge(phase) + delay, previous * VDD), (edge(phase) + delay + ramp, value * VDD)]
            previous = value
    return points


def pulses(charges_fc, offset):
    """Triangles 0.2 ns wide, one a phase, each holding its charge."""
    points = [(0.0, 0.0)]
    for phase, charge_fc in enumerate(charges_fc):
        centre = edge(phase) + offset
        points += [(centre - 0.1e-9, 0.0), (centre, charge_fc * 1e-15 / 0.1e-9), (centre + 0.1e-9, 0.0)]
    return points


def synthetic(path, currents, late=None, drop=None):
    """A trace of both copies with the given supply charge in each phase (fC).

    Sources switch at the phase edges, rails 0.2 ns later and the outputs 0.5 ns
    later, each over 0.1 ns; late names one output that waits 2.5 ns instead."""
    start = {"a0": 0, "a1": 0, "b0": 0, "b1": 0, "z0": 0, "z1": 0, "done": 1}
    waves = {}
    for copy in ("dual", "null"):
        phases = levels(copy)
        for rail in ("a0", "a1", "b0", "b1"):
            waves[f"v(s{rail}_{copy})"] = steps(0, [phase[rail] for phase in phases], 0.0, 0.1e-9)
        for node in ("a0", "a1", "b0", "b1", "z0", "z1", "done"):
            delay = 0.2e-9 if node in ("a0", "a1", "b0", "b1") else 0.5e-9
            if late == (copy, node):
                delay = 2.5e-9
            waves[f"v({node}_{copy})"] = steps(start[node], [phase[node] for phase in phases], delay, 0.1e-9)
        waves[f"i(vq_{copy})"] = pulses(currents[copy], 1.0e-9)
        waves[f"i(vw_{copy})"] = pulses([value / 4 for value in currents[copy]], 1.5e-9)
    times = numpy.array(sorted({point[0] for wave in waves.values() for point in wave}
                               | {edge(2 * len(SEQUENCE) + 1)}))
    names = ["time"] + [name for name in waves if name != drop]
    columns = [times]
    for name in names[1:]:
        x, y = zip(*waves[name])
        columns.append(numpy.interp(times, numpy.array(x), numpy.array(y)))
    write_raw(path, names, columns)
    return path


# Charge of each phase: data and spacer pulses that differ by token, value and
# parity, and a large charge in every token that is not measured
def phase_charges():
    value = {"00": 0, "01": 1, "10": 2, "11": 3}
    dual = []
    null = []
    for token, data in enumerate(SEQUENCE):
        measured = token in FIRST_PASS or token in SECOND_PASS
        parity = token % 2
        if measured:
            dual += [10 + 4 * value[data] + 20 * parity + 0.01 * token, 50 + 7 * value[data]]
            null += [30 + 2 * value[data] + 0.02 * token, 5 + 3 * value[data]]
        else:
            dual += [1000, 1000]
            null += [1000, 1000]
    return {"dual": dual, "null": null}


def hand_sums(currents):
    """Q(v, p) of both copies by hand: pass one starts at parity 0, pass two at parity 1."""
    dual = {}
    null = {}
    for passes, first_parity in ((FIRST_PASS, 0), (SECOND_PASS, 1)):
        for index, token in enumerate(passes):
            data = SEQUENCE[token]
            parity = (first_parity + index) % 2
            dual.setdefault((data, parity), []).append(currents["dual"][2 * token] + currents["dual"][2 * token + 1])
            null.setdefault(data, []).append(currents["null"][2 * token] + currents["null"][2 * token + 1])
    return ({key: sum(values) / len(values) for key, values in dual.items()},
            {key: sum(values) / len(values) for key, values in null.items()})


@pytest.fixture
def trace(tmp_path):
    currents = phase_charges()
    return synthetic(str(tmp_path / "and.raw"), currents), currents


# --------------------------------------------------------------------------
#  R12: windows, parity shift and Q(v, p) on a synthetic trace
# --------------------------------------------------------------------------

def test_four_tokens_each_value_and_parity():
    counts = {}
    for passes, first_parity in ((FIRST_PASS, 0), (SECOND_PASS, 1)):
        for index, token in enumerate(passes):
            key = (SEQUENCE[token], (first_parity + index) % 2)
            counts[key] = counts.get(key, 0) + 1
    assert len(counts) == 8 and set(counts.values()) == {4}


def test_q_by_value_and_parity_against_hand_sums(trace):
    path, currents = trace
    dual, null = hand_sums(currents)
    result = charge.digest_raw(path)
    for key, value in dual.items():
        assert result["q"][key] == pytest.approx(value, abs=1e-6), key
    widths = [max(dual[(d, p)] for d in charge.DATA) - min(dual[(d, p)] for d in charge.DATA) for p in (0, 1)]
    means = [sum(dual[(d, p)] for d in charge.DATA) / 4 for p in (0, 1)]
    assert result["spread_fc"] == pytest.approx(max(widths), abs=1e-6)
    assert result["spread_pct"] == pytest.approx(max(100 * w / m for w, m in zip(widths, means)), abs=1e-6)
    assert result["charge_mean_fc"] == pytest.approx(sum(dual.values()) / 8, abs=1e-6)
    assert result["null_spread_fc"] == pytest.approx(max(null.values()) - min(null.values()), abs=1e-6)
    assert result["null_spread_pct"] == pytest.approx(
        100 * (max(null.values()) - min(null.values())) / (sum(null.values()) / 4), abs=1e-6)
    for key, value in dual.items():
        assert result["gate_q"][key] == pytest.approx(value / 4, abs=1e-6)


def test_parity_shift_is_seen(trace):
    # parity 1 adds 20 fC to every data pulse: the shifted second pass must land there
    _, currents = trace
    dual, _ = hand_sums(currents)
    for data in charge.DATA:
        assert dual[(data, 1)] - dual[(data, 0)] == pytest.approx(20, abs=0.2)


def test_window_from_the_spacer_edge_fails_the_hand_sums(trace):
    # The same trace cut from each token's spacer edge instead: the hand sums
    # must tell the two apart, or the test above would pass a wrong window.
    path, currents = trace
    dual, _ = hand_sums(currents)
    vectors = spice.read_raw(path)
    total = charge.integral(vectors["time"], vectors["i(vq_dual)"])
    at = numpy.interp([edge(phase) for phase in range(1, 2 * len(SEQUENCE) + 2, 2)], vectors["time"], total)
    wrong = (numpy.diff(at) * 1e15).tolist()
    wrong_table = charge.by_value(wrong, "dual")
    assert max(abs(wrong_table[key] - dual[key]) for key in dual) > 5


def test_unmeasured_tokens_carry_no_weight(trace):
    path, _ = trace
    result = charge.digest_raw(path)
    assert max(result["q"].values()) < 200


# --------------------------------------------------------------------------
#  Largest and smallest, in both orders
# --------------------------------------------------------------------------

def table(zero, one):
    return {**{(data, 0): value for data, value in zip(charge.DATA, zero)},
            **{(data, 1): value for data, value in zip(charge.DATA, one)}}


def test_spread_when_parity_0_is_wider():
    assert charge.spread(table([10, 14, 12, 11], [10, 11, 10.5, 10.2]), (0, 1))[0] == pytest.approx(4)


def test_spread_when_parity_1_is_wider():
    assert charge.spread(table([10, 11, 10.5, 10.2], [10, 14, 12, 11]), (0, 1))[0] == pytest.approx(4)


def test_spread_largest_first_and_smallest_last():
    assert charge.spread(table([20, 15, 16, 12], [1, 1, 1, 1]), (0,))[0] == pytest.approx(8)


def test_spread_smallest_first_and_largest_last():
    assert charge.spread(table([12, 15, 16, 20], [1, 1, 1, 1]), (0,))[0] == pytest.approx(8)


def test_spread_pct_from_its_own_parity():
    # parity 0 is wider in fC, parity 1 in per cent of its mean
    fc, pct = charge.spread(table([100, 104, 102, 101], [10, 13, 11, 12]), (0, 1))
    assert fc == pytest.approx(4)
    assert pct == pytest.approx(100 * 3 / 11.5)


def test_spread_pct_from_its_own_parity_reversed():
    fc, pct = charge.spread(table([10, 13, 11, 12], [100, 104, 102, 101]), (0, 1))
    assert fc == pytest.approx(4)
    assert pct == pytest.approx(100 * 3 / 11.5)


def test_mean_that_is_not_positive_fails():
    with pytest.raises(charge.DigestError, match="not positive"):
        charge.spread(table([-1, -2, 1, 1], [1, 1, 1, 1]), (0, 1))


# --------------------------------------------------------------------------
#  Missing, cut or garbled output
# --------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        charge.digest_raw(str(tmp_path / "none.raw"))


def test_cut_raw_fails(trace, tmp_path):
    path, _ = trace
    data = open(path, "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) - 800])
    with pytest.raises(spice.SpiceError, match="cut short"):
        charge.digest_raw(str(cut))


def test_garbled_header_fails(trace, tmp_path):
    path, _ = trace
    data = open(path, "rb").read().replace(b"No. Points:", b"No. Pointz:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(spice.SpiceError, match="point counts"):
        charge.digest_raw(str(garbled))


def test_value_that_is_not_finite_fails(trace, tmp_path):
    path, _ = trace
    vectors = spice.read_raw(path)
    names = list(vectors)
    columns = [vectors[name].copy() for name in names]
    columns[names.index("i(vq_dual)")][100] = numpy.nan
    broken = str(tmp_path / "nan.raw")
    write_raw(broken, names, columns)
    with pytest.raises(spice.SpiceError, match="not finite"):
        charge.digest_raw(broken)


@pytest.mark.parametrize("name", ["i(vq_null)", "i(vw_dual)", "v(done_null)", "v(sb1_dual)"])
def test_missing_vector_fails(tmp_path, name):
    path = synthetic(str(tmp_path / "and.raw"), phase_charges(), drop=name)
    with pytest.raises(charge.DigestError, match=re.escape(f"no vector {name}")):
        charge.digest_raw(path)


@pytest.mark.parametrize("copy", ["dual", "null"])
def test_node_that_settles_late_fails(tmp_path, copy):
    path = synthetic(str(tmp_path / "and.raw"), phase_charges(), late=(copy, "z1"))
    with pytest.raises(charge.DigestError, match=f"{copy} z1 .* not settled"):
        charge.digest_raw(path)


def test_trace_that_ends_early_fails(trace, tmp_path):
    path, _ = trace
    vectors = spice.read_raw(path)
    names = list(vectors)
    keep = vectors["time"] < edge(2 * len(SEQUENCE) - 1)
    short = str(tmp_path / "short.raw")
    write_raw(short, names, [vectors[name][keep] for name in names])
    with pytest.raises(charge.DigestError):
        charge.digest_raw(short)


# --------------------------------------------------------------------------
#  R11: bench/and.sp, dual and null in one run, on stand-in cells
# --------------------------------------------------------------------------

# Ways to break the null part alone: a cell it cannot find, two rails crossed
# (the deck runs and only the digest can tell), no supply reading
BREAKS = {"lost cell": ("p_null w_null vdrive 0 and_bench", "p_null w_null vdrive 0 and_bench_lost"),
          "swapped rails": ("Xnull sa0_null sa1_null", "Xnull sa1_null sa0_null"),
          "no supply reading": ("Vq_null vand p_null 0", "Rq_null vand p_null 0.001")}


def null_broken(text, how):
    old, new = BREAKS[how]
    assert text.count(old) == 1, how
    return text.replace(old, new)


@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    """python3 -m digest and on bench/and.sp whole and with each broken null part, on stand-in cells."""
    # The runner takes a log without the closing 'done' as cut short, and only quit prints it
    text = open(BENCH).read()
    assert text.count("\n.endc") == 1
    text = text.replace("\n.endc", "\nquit\n.endc")
    folder = str(tmp_path_factory.mktemp("and_deck"))
    cases = {"whole": text, **{how: null_broken(text, how) for how in BREAKS}}

    def one(item):
        name, deck_text = item
        place = os.path.join(folder, name.replace(" ", "_"))
        os.makedirs(place)
        deck = os.path.join(place, "and.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text)
        done = subprocess.run([sys.executable, "-m", "digest", "and", "--deck", deck, "--cells", STAND_INS,
                               "--run", os.path.join(place, "run")],
                              cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, ROOT=ROOT))
        return name, (done.returncode, done.stdout, done.stderr)

    # each run is one ngspice process of one thread, so the four share the cores
    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(one, cases.items()))


def test_whole_deck_on_stand_ins_gives_the_hand_sum(stand_in_runs):
    # six cells of 1 uA each over a 6 ns token: 36 fC whatever the value
    status, out, err = stand_in_runs["whole"]
    assert status == 0, err
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    for name in [charge.q_name(d, p) for d in charge.DATA for p in charge.PARITIES] + ["charge_mean_fc"]:
        assert float(found[name]) == pytest.approx(36.0, abs=0.01), name
    assert float(found["spread_fc"]) < 0.01 and float(found["null_spread_fc"]) < 0.01


@pytest.mark.parametrize("how", list(BREAKS))
def test_broken_null_part_voids_every_figure(stand_in_runs, how):
    status, out, err = stand_in_runs[how]
    assert status != 0
    assert not FIGURE.search(out), f"figures printed with the null part broken ({how}):\n{out}"
    assert "digest:" in err


# --------------------------------------------------------------------------
#  Candidates of the study
# --------------------------------------------------------------------------

def test_candidates_present():
    names = [charge.candidate_name(path) for path in CANDIDATES]
    assert {"stacks", "split", "minimum", "staggered"} <= set(names)
    assert WINNER in CANDIDATES


@pytest.mark.parametrize("path", CANDIDATES + glob.glob(os.path.join(STUDY, "*_study.cdl")),
                         ids=os.path.basename)
def test_schematic_geometry_follows_its_strips(path):
    assert strips.check(open(path).read()) > 0


def test_strips_reproduce_extracted_d3l22_1():
    # columns that d3l22_1 shares with its output inverter are left out: they
    # join devices of two widths, which the strips do not model
    devices, _ = parse_netlist(os.path.join(CASES, "d3l22_1_magic.spice"), "d3l22_1")
    found = {(device["g"], frozenset((device["d"], device["s"]))): device for device in devices}
    expected = strips.devices("n", 0.36, "VGND B x1 A yb B x2 A VGND".split())[:3]
    expected += strips.devices("p", 0.42, "VPWR B yb A VPWR".split())[:1]
    for device in expected:
        magic = found[(device["g"], frozenset((device["d"], device["s"])))]
        for net in (device["d"], device["s"]):
            area, perimeter = ("ad", "pd") if magic["d"] == net else ("as", "ps")
            mine = ("ad", "pd") if device["d"] == net else ("as", "ps")
            assert magic[area] == pytest.approx(device[mine[0]], abs=1e-4), (device, net)
            assert magic[perimeter] == pytest.approx(device[mine[1]], abs=1e-4), (device, net)


def test_strip_that_does_not_alternate_fails():
    with pytest.raises(strips.StripError, match="alternate"):
        strips.devices("n", 0.36, "VGND A B yb".split())


def test_device_against_its_strip_fails():
    text = open(WINNER).read().replace("ad=0.0486", "ad=0.0500", 1)
    with pytest.raises(strips.StripError, match="ad="):
        strips.check(text)


def dc_deck(path, folder):
    """Sixteen copies of one candidate, one for each input vector, at DC."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    models = os.path.join(kit, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    lines = [f"dc_{charge.candidate_name(path)}: d3l34w22 at every input vector", f".lib \"{models}\" tt",
             ".param vdd=1.8", f".include \"{path}\"", "Vsupply vdd 0 1.8"]
    for vector in range(16):
        pins = " ".join("vdd" if (vector >> (3 - bit)) & 1 else "0" for bit in range(4))
        lines += [f"Vs{vector} vdd s{vector} 0", f"X{vector} {pins} 0 0 s{vector} s{vector} y{vector} d3l34w22"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo \"dc {vector} $&v(y{vector}) $&i(vs{vector})\"" for vector in range(16)]
    lines += ["quit", ".endc", ".end"]
    os.makedirs(folder)
    deck = os.path.join(folder, "dc.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return deck


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """Output and supply current of each candidate at each input vector."""
    folder = str(tmp_path_factory.mktemp("dc"))

    # one small run a candidate: a single op over every copy of all of them is
    # many times slower than these runs one after another
    def one(path):
        place = os.path.join(folder, charge.candidate_name(path))
        log = spice.run(dc_deck(path, place), place)
        return path, {int(vector): (float(level), float(current))
                      for vector, level, current in re.findall(r"^dc (\d+) (\S+) (\S+)$", log, re.M)}

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(pool.map(one, CANDIDATES))


@pytest.mark.parametrize("path", CANDIDATES, ids=os.path.basename)
def test_candidate_computes_the_function(operating_points, path):
    # Y = AB + (A + B)(C + D) for all 16 vectors, with no path across the supply
    found = operating_points[path]
    assert sorted(found) == list(range(16))
    for vector, (level, current) in found.items():
        a, b, c, d = [(vector >> (3 - bit)) & 1 for bit in range(4)]
        wanted = (a & b) | ((a | b) & (c | d))
        assert abs(level - 1.8 * wanted) < 0.05, (vector, level)
        assert abs(current) < 1e-9, (vector, current)


# --------------------------------------------------------------------------
#  R14: one token two ways, on the real deck at tt
# --------------------------------------------------------------------------

RESERVOIR = 100e-12
RECHARGE = 1e6
CHECK_TOKEN = 2

# The kit's tt parameters (sky130_fd_pr__nfet_01v8, __pfet_01v8_hvt): oxide in
# um, overlap and sidewall in fF/um, junction in fF/um2, trims in um
EPSILON_OX = 3.9 * 8.854e-3
NFET = {"tox": 4.148e-3, "overlap": 0.2449, "lint": 0.0119, "wint": 0.0219,
        "cj": 1.35, "cjsw": 0.0367, "mj": 0.44, "pb": 0.729}
PFET = {"tox": 4.23e-3, "overlap": 0.0593, "lint": -0.0118, "wint": 0.0094}
SUPPLY_NETS = {"VPWR", "VPB"}


def parse_netlist(path, cell):
    text = open(path).read()
    match = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    assert match, f"{path}: no subckt {cell}"
    devices = []
    capacitors = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            values = {key: float(value) for key, value in (word.split("=") for word in words[6:] if "=" in word)}
            devices.append({"d": words[1], "g": words[2], "s": words[3], "model": words[5], **values})
        elif words[0][0] in "Cc":
            capacitors.append((words[1], words[2], float(words[3]) * 1e15))
    return devices, capacitors


def gate_fF(kind, width, length):
    p = NFET if kind == "n" else PFET
    effective = width - 2 * p["wint"]
    return EPSILON_OX / p["tox"] * effective * (length - 2 * p["lint"]) + 2 * p["overlap"] * effective


def node_fF(path, cell, net, vdd=VDD):
    """Capacitance of a net that rises, by hand: wires, gates and n-diffusion.

    Wires and p-diffusion to VPWR and the well give back as much as they take
    while the net rises, so they are left out."""
    devices, capacitors = parse_netlist(path, cell)
    total = sum(value for a, b, value in capacitors if net in (a, b) and not ({a, b} & SUPPLY_NETS))
    junction = NFET["pb"] / (1 - NFET["mj"]) * ((1 + vdd / NFET["pb"]) ** (1 - NFET["mj"]) - 1) / vdd
    for device in devices:
        kind = "p" if "pfet" in device["model"] else "n"
        if device["g"] == net:
            total += gate_fF(kind, device["w"], device["l"])
        if kind == "n":
            for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
                if device[terminal] == net:
                    total += junction * (NFET["cj"] * device.get(area, 0) + NFET["cjsw"] * device.get(perimeter, 0))
    return total


def rising_fF():
    """Nets that rise in a token 00 after the all-zero spacer.

    Data: Z0 rises, the three completions fall, th33's yb rises. All-one
    spacer: Z1 and the completions rise, done rises, the yb nets fall."""
    d3l22, xnor, th33 = extracted("d3l22_1"), extracted("xnor2_1"), extracted("th33_1")
    gate = extracted("d3l34w22_1")
    load = 2.0 + gate_fF("n", 0.65, 0.15) + gate_fF("p", 1.0, 0.15)
    return {"z0": node_fF(gate, "d3l34w22_1", "Y") + node_fF(xnor, "xnor2_1", "A") + load,
            "z1": node_fF(d3l22, "d3l22_1", "Y") + node_fF(xnor, "xnor2_1", "B") + load,
            "ca": node_fF(xnor, "xnor2_1", "Y") + node_fF(th33, "th33_1", "A"),
            "cb": node_fF(xnor, "xnor2_1", "Y") + node_fF(th33, "th33_1", "B"),
            "cz": node_fF(xnor, "xnor2_1", "Y") + node_fF(th33, "th33_1", "C"),
            "done": node_fF(th33, "th33_1", "Y") + gate_fF("n", 0.65, 0.15) + gate_fF("p", 1.0, 0.15),
            "th33 yb": node_fF(th33, "th33_1", "yb")}


@pytest.fixture(scope="module")
def reservoir_run(tmp_path_factory):
    """bench/and.sp on the extracted cells, with one more AND copy fed from 100 pF: figures, dual copy, vectors, log."""
    text = open(BENCH).read()
    copy = ("\n* reservoir: 100 pF, kept at vdd through 1 Mohm, feeding an AND of the dual sequence\n"
            f"Rres vand res {RECHARGE:g}\nCres res 0 {RESERVOIR:g}\nVq_res res p_res 0\n"
            "Xres sa0_dual sa1_dual sb0_dual sb1_dual a0_res a1_res b0_res b1_res z0_res z1_res done_res\n"
            "+ p_res p_res vdrive 0 and_bench\n")
    assert text.count("\n.tran") == 1 and text.count("write and.raw ") == 1 and text.count("\n.endc") == 1
    text = text.replace("\n.tran", copy + "\n.tran").replace("write and.raw ", "write and.raw i(vq_res) v(res) ")

    # The runner takes a log without the closing 'done' as cut short, and
    # only quit prints it; ROOT is the project, as signoff sets it.
    text = text.replace("\n.endc", "\nquit\n.endc")
    folder = str(tmp_path_factory.mktemp("reservoir"))
    deck = os.path.join(folder, "and.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    cells = [extracted(cell) for cell in ("d3l22_1", "xnor2_1", "th33_1", "d3l34w22_1")]
    saved = os.environ.get("ROOT")
    os.environ["ROOT"] = ROOT
    try:
        result = charge.run(deck, cells, TT, os.path.join(folder, "run"))
    finally:
        if saved is None:
            del os.environ["ROOT"]
        else:
            os.environ["ROOT"] = saved
    path = os.path.join(folder, "run", "and.raw")
    vectors = spice.read_raw(path)
    with open(os.path.join(folder, "run", "and.sp.log")) as handle:
        log = handle.read()
    return result, charge.read_copy(vectors, "dual", path), vectors, log


def test_token_against_the_reservoir(reservoir_run):
    _, dual, vectors, _ = reservoir_run
    time = vectors["time"]
    start, end = edge(2 * CHECK_TOKEN), edge(2 * CHECK_TOKEN + 2)
    level = vectors["v(res)"]
    drop = numpy.interp(start, time, level) - numpy.interp(end, time, level)
    refill = charge.integral(time, (VDD - level) / RECHARGE)
    refilled = numpy.interp(end, time, refill) - numpy.interp(start, time, refill)
    reservoir_fc = (RESERVOIR * drop + refilled) * 1e15
    assert abs(numpy.interp(start, time, level) - VDD) < 0.005, "the reservoir has sagged before the token"
    assert dual["supply"][CHECK_TOKEN] == pytest.approx(reservoir_fc, rel=0.01)


def test_token_against_the_hand_sum(reservoir_run):
    _, dual, _, _ = reservoir_run
    assert (SEQUENCE[CHECK_TOKEN], CHECK_TOKEN % 2) == ("00", 0)
    hand_fc = sum(rising_fF().values()) * VDD
    assert dual["supply"][CHECK_TOKEN] == pytest.approx(hand_fc, rel=0.25)


def test_hand_sum_rejects_the_window_from_the_next_spacer(reservoir_run):
    # the window from this token's spacer edge to the next token's
    _, _, vectors, _ = reservoir_run
    time = vectors["time"]
    total = charge.integral(time, vectors["i(vq_dual)"])
    shifted = (numpy.interp(edge(2 * CHECK_TOKEN + 3), time, total)
               - numpy.interp(edge(2 * CHECK_TOKEN + 1), time, total)) * 1e15
    hand_fc = sum(rising_fF().values()) * VDD
    assert abs(shifted - hand_fc) > 0.25 * hand_fc


def test_real_deck_figures_read(reservoir_run):
    result, _, _, _ = reservoir_run
    assert 0 < result["spread_fc"] < result["charge_mean_fc"]
    assert result["phase_ns"] == pytest.approx(PHASE * 1e9, abs=1e-3)


def test_bench_prints_the_digest(reservoir_run):
    # the deck's own control block prints what the digest reads from its raw file
    result, _, _, log = reservoir_run
    printed = dict(re.findall(r"^(\w+) = ([-\d.e+]+)$", log, re.M))
    expected = dict(re.findall(r"^(\w+) = ([-\d.e+]+)$", charge.report(result), re.M))
    assert len(expected) == 13
    assert {name: printed.get(name) for name in expected} == expected


def test_bench_keeps_in_step_with_the_study():
    # the same cells, stimulus and supplies; the bench names the drawn
    # d3l34w22_1, writes its own raw file and prints the digest
    def body(path, cell, raw):
        lines = open(path).read().split("\n.subckt inv ", 1)[1].splitlines()
        lines = [line.replace(cell, "GATE").replace(raw, "RAW") for line in lines]
        return [line for line in lines if line not in ("quit", "") and not line.startswith(("shell ", "* "))]
    assert body(BENCH, " d3l34w22_1", "and.raw") == body(DECK, " d3l34w22", "and_study.raw")


# --------------------------------------------------------------------------
#  Runner
# --------------------------------------------------------------------------

def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(charge.DigestError, match="no such file"):
        charge.run(DECK, [STAND_INS], TT, str(tmp_path / "run"))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(charge.DigestError, match="no such file"):
        charge.run(DECK, [str(tmp_path / "none.spice")], TT, str(tmp_path / "run"))


def test_command_digests_a_raw_file(trace, capsys):
    path, currents = trace
    assert main(["and", "--raw", path]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    dual, _ = hand_sums(currents)
    assert len(printed) == 13
    for (data, parity), value in dual.items():
        assert float(printed[charge.q_name(data, parity)]) == pytest.approx(value, abs=1e-3)


def test_command_on_a_cut_raw_prints_no_figure(trace, tmp_path, capsys):
    path, _ = trace
    cut = tmp_path / "cut.raw"
    cut.write_bytes(open(path, "rb").read()[:-8])
    assert main(["and", "--raw", str(cut)]) == 1
    captured = capsys.readouterr()
    assert not FIGURE.search(captured.out) and "digest:" in captured.err


def test_deck_without_raw_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(open(DECK).read().replace("write and_study.raw", "print"))
    with pytest.raises(charge.DigestError, match="writes no raw file"):
        charge.run(str(deck), [STAND_INS], TT, str(tmp_path / "run"))
