# ==========================================================================
#  charge.py : supply charge per token of the dual-rail AND
# ==========================================================================
import os

import numpy

from char import spice

from .deck import DigestError, assemble, each

DATA = ("00", "01", "10", "11")
PARITIES = (0, 1)
RAILS = ("a0", "a1", "b0", "b1")
COPIES = ("dual", "null")

# Token sequence of both copies: two warm-up tokens, the order-2 de Bruijn
# sequence over the four values, one unmeasured token, the sequence again
WARM_UP = ("11", "11")
DE_BRUIJN = ("00", "00", "01", "00", "10", "00", "11", "01",
             "01", "10", "01", "11", "10", "10", "11", "11")
UNMEASURED = "11"
TOKENS = WARM_UP + DE_BRUIJN + (UNMEASURED,) + DE_BRUIJN
MEASURED = tuple(range(len(WARM_UP), len(WARM_UP) + len(DE_BRUIJN))) + \
    tuple(range(len(WARM_UP) + len(DE_BRUIJN) + 1, len(TOKENS)))
PHASES = 2 * len(TOKENS)

# Settling: every observed node within 10% of vdd of its level from 3/4 of a phase on
SETTLE_SHARE = 0.75
SETTLE_TOLERANCE = 0.10
# A phase edge is where an ideal stimulus source leaves its level
LEVEL_TOLERANCE = 1e-6
EDGE_TOLERANCE = 1e-12

NAMES = {"supply": "i(vq_{copy})", "gate": "i(vw_{copy})", "stimulus": "v(s{rail}_{copy})",
         "node": "v({node}_{copy})"}
OBSERVED = RAILS + ("z0", "z1", "done")


def q_name(data, parity):
    return f"q_v{data}_p{parity}_fc"


# --------------------------------------------------------------------------
#  Expected levels
# --------------------------------------------------------------------------

def rail_levels(data):
    a, b = int(data[0]), int(data[1])
    return {"a0": 1 - a, "a1": a, "b0": 1 - b, "b1": b}


def spacer_after(copy, token):
    """Level of the spacer that follows a token: dual spacers alternate from all-one."""
    if copy == "dual":
        return 1 if token % 2 == 0 else 0
    return 0


def parity(copy, token):
    """Spacer parity before a token: 0 after the all-zero spacer, 1 after the all-one."""
    if token == 0:
        return 0
    return spacer_after(copy, token - 1)


def expected(copy):
    """Levels of every observed node in each phase, data and spacer alternating."""
    phases = []
    for token, data in enumerate(TOKENS):
        levels = rail_levels(data)
        product = int(data[0]) * int(data[1])
        levels.update(z1=product, z0=1 - product, done=0)
        phases.append(levels)
        spacer = spacer_after(copy, token)
        phases.append({**{node: spacer for node in RAILS + ("z0", "z1")}, "done": 1})
    return phases


# --------------------------------------------------------------------------
#  Reading a trace
# --------------------------------------------------------------------------

def vector(vectors, name, source):
    key = name.lower()
    if key not in vectors:
        raise DigestError(f"{source}: no vector {name}")
    return vectors[key]


def supply_level(stimulus, source):
    """vdd, as the top level of the ideal stimulus sources."""
    top = max(float(numpy.max(values)) for values in stimulus.values())
    if top <= 0:
        raise DigestError(f"{source}: the stimulus never rises")
    return top


def edges(time, stimulus, vdd, source):
    """Phase edges: the times at which any stimulus source leaves a level, evenly spaced."""
    found = []
    for name, values in stimulus.items():
        low = numpy.abs(values) <= LEVEL_TOLERANCE * vdd
        high = numpy.abs(values - vdd) <= LEVEL_TOLERANCE * vdd
        level = numpy.where(low, 0, numpy.where(high, 1, -1))
        leaving = (level[:-1] >= 0) & (level[1:] != level[:-1])
        found.extend(time[:-1][leaving])
    found.sort()
    merged = []
    for moment in found:
        if not merged or moment - merged[-1] > EDGE_TOLERANCE:
            merged.append(moment)
    if len(merged) != PHASES:
        raise DigestError(f"{source}: {len(merged)} phase edges in the stimulus, {PHASES} expected")
    steps = numpy.diff(merged)
    phase = float(numpy.median(steps))
    if phase <= 0 or numpy.max(numpy.abs(steps - phase)) > EDGE_TOLERANCE:
        raise DigestError(f"{source}: phase edges are not evenly spaced")
    merged.append(merged[-1] + phase)
    if time[-1] < merged[-1] - EDGE_TOLERANCE:
        raise DigestError(f"{source}: the trace ends at {time[-1]:.4g} s, before the last window closes")
    return numpy.array(merged), phase


def check_phases(time, stimulus, nodes, times, phase, copy, vdd, source):
    """Every phase holds its levels: the sources exactly, the nodes from SETTLE_SHARE of it to its end."""
    for index, levels in enumerate(expected(copy)):
        start = times[index]
        middle = start + phase / 2
        for rail in RAILS:
            value = numpy.interp(middle, time, stimulus[rail])
            if abs(value - levels[rail] * vdd) > LEVEL_TOLERANCE * vdd + 1e-9:
                raise DigestError(f"{source}: {copy} source of {rail} is {value:.3f} V in phase {index}, "
                                  f"not {levels[rail]}")
        for moment in (start + SETTLE_SHARE * phase, times[index + 1]):
            for node in OBSERVED:
                value = numpy.interp(moment, time, nodes[node])
                if abs(value - levels[node] * vdd) > SETTLE_TOLERANCE * vdd:
                    raise DigestError(f"{source}: {copy} {node} is {value:.3f} V at {moment * 1e9:.3f} ns "
                                      f"(phase {index}), not settled at {levels[node]}")


def integral(time, current):
    """Running integral of a current, trapezoidal over the trace's own points."""
    steps = numpy.diff(time) * (current[1:] + current[:-1]) / 2
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


def token_charges(time, current, times):
    """Charge in fC of every token: from its data edge to the next token's data edge."""
    total = integral(time, current)
    at = numpy.interp(times[0::2], time, total)
    return (numpy.diff(at) * 1e15).tolist()


def read_copy(vectors, copy, source):
    time = vector(vectors, "time", source)
    stimulus = {rail: vector(vectors, NAMES["stimulus"].format(rail=rail, copy=copy), source)
                for rail in RAILS}
    nodes = {node: vector(vectors, NAMES["node"].format(node=node, copy=copy), source) for node in OBSERVED}
    supply = vector(vectors, NAMES["supply"].format(copy=copy), source)
    gate = vector(vectors, NAMES["gate"].format(copy=copy), source)
    vdd = supply_level(stimulus, source)
    times, phase = edges(time, stimulus, vdd, source)
    check_phases(time, stimulus, nodes, times, phase, copy, vdd, source)
    return {"supply": token_charges(time, supply, times), "gate": token_charges(time, gate, times),
            "edges": times, "phase": phase, "vdd": vdd}


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

def by_value(charges, copy):
    """Mean charge of the measured tokens by (data, parity)."""
    groups = {}
    for token in MEASURED:
        groups.setdefault((TOKENS[token], parity(copy, token)), []).append(charges[token])
    return {key: sum(values) / len(values) for key, values in groups.items()}


def spread(table, parities):
    """Largest (max - min over values) over the parities, in fC and per cent of the parity's mean."""
    worst_fc = None
    worst_pct = None
    for each in parities:
        values = [table[(data, each)] for data in DATA]
        width = max(values) - min(values)
        mean = sum(values) / len(values)
        if mean <= 0:
            raise DigestError(f"mean charge {mean:.4g} fC at parity {each} is not positive")
        share = 100 * width / mean
        worst_fc = width if worst_fc is None else max(worst_fc, width)
        worst_pct = share if worst_pct is None else max(worst_pct, share)
    return worst_fc, worst_pct


def figures(copies):
    """Figures of both copies: dual by value and parity, null by value alone."""
    dual = by_value(copies["dual"]["supply"], "dual")
    counts = {}
    for token in MEASURED:
        key = (TOKENS[token], parity("dual", token))
        counts[key] = counts.get(key, 0) + 1
    if sorted(counts) != [(data, each) for data in DATA for each in PARITIES] or set(counts.values()) != {4}:
        raise DigestError("the dual sequence does not hold four tokens of each value at each parity")
    null = by_value(copies["null"]["supply"], "null")
    if sorted(null) != [(data, 0) for data in DATA]:
        raise DigestError("the null sequence does not hold every value after the all-zero spacer")
    gate = by_value(copies["dual"]["gate"], "dual")
    result = {"q": dual, "gate_q": gate}
    result["spread_fc"], result["spread_pct"] = spread(dual, PARITIES)
    result["spread_p0_fc"], _ = spread(dual, (0,))
    result["spread_p1_fc"], _ = spread(dual, (1,))
    result["charge_mean_fc"] = sum(dual.values()) / len(dual)
    result["null_spread_fc"], result["null_spread_pct"] = spread(null, (0,))
    result["gate_mean_fc"] = sum(gate.values()) / len(gate)
    result["phase_ns"] = copies["dual"]["phase"] * 1e9
    return result


def digest_raw(path):
    """Figures of one raw file of the AND deck; every copy must read whole, or nothing is returned."""
    vectors = spice.read_raw(path)
    copies = {copy: read_copy(vectors, copy, path) for copy in COPIES}
    if abs(copies["dual"]["phase"] - copies["null"]["phase"]) > EDGE_TOLERANCE:
        raise DigestError(f"{path}: the dual and null copies run at different phase lengths")
    return figures(copies)


def report(result):
    lines = [f"{q_name(data, each)} = {result['q'][(data, each)]:.4f}" for each in PARITIES for data in DATA]
    for key in ("spread_fc", "spread_pct", "charge_mean_fc", "null_spread_fc", "null_spread_pct"):
        lines.append(f"{key} = {result[key]:.4f}")
    return "\n".join(lines)


# --------------------------------------------------------------------------
#  Running the deck
# --------------------------------------------------------------------------

def raw_name(deck_text):
    """The raw file that the deck's write command names."""
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == "write":
            return words[1]
    raise DigestError("the deck writes no raw file")


def run(deck, netlists, corner, folder):
    """Run the deck at one corner with the given cells; the figures of its raw file."""
    with open(deck) as handle:
        text = assemble(handle.read(), corner, netlists)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, os.path.basename(deck))
    raw = os.path.join(folder, raw_name(text))
    if os.path.exists(raw):
        os.remove(raw)
    with open(path, "w") as handle:
        handle.write(text)
    spice.run(path, folder)
    return digest_raw(raw)


# --------------------------------------------------------------------------
#  The d3l34w22 study: every candidate in the same deck
# --------------------------------------------------------------------------

def candidate_name(path):
    stem = os.path.splitext(os.path.basename(path))[0]
    return stem.split("_", 1)[1] if "_" in stem else stem


def study(deck, cells, candidates, corner, folder, jobs):
    """Figures of each candidate, or the error that stopped it, by candidate name."""
    names = [candidate_name(path) for path in candidates]
    if len(set(names)) != len(names):
        raise DigestError("two candidates share a name")
    results = each(lambda path: run(deck, list(cells) + [path], corner, os.path.join(folder, candidate_name(path))),
                   candidates, jobs, (DigestError, spice.SpiceError, OSError))
    return {candidate_name(path): result for path, result in results.items()}


def study_table(results, label):
    lines = [f"and_study: {label}",
             "Charge per token in fC by value, after the all-zero spacer (p0) and after the all-one spacer (p1).",
             "Spread is max - min over the values, gate is d3l34w22 read on its own supply.",
             "",
             f"{'candidate':<14}" + "".join(f"{'p' + str(each) + ' ' + data:>8}" for each in PARITIES
                                            for data in DATA)
             + f"{'spread p0':>11}{'p1':>7}{'mean':>8}{'null':>7}{'gate mean':>11}{'share':>7}"
             + f"{'gate p0':>9}{'p1':>7}"]
    for name, result in results.items():
        if isinstance(result, Exception):
            lines.append(f"{name:<14}failed: {result}")
            continue
        gate = result["gate_q"]
        gate_p0 = spread(gate, (0,))[0]
        gate_p1 = spread(gate, (1,))[0]
        share = 100 * result["gate_mean_fc"] / result["charge_mean_fc"]
        lines.append(f"{name:<14}" + "".join(f"{result['q'][(data, each)]:8.2f}" for each in PARITIES
                                             for data in DATA)
                     + f"{result['spread_p0_fc']:11.2f}{result['spread_p1_fc']:7.2f}"
                     + f"{result['charge_mean_fc']:8.2f}{result['null_spread_fc']:7.2f}"
                     + f"{result['gate_mean_fc']:11.2f}{share:6.1f}%{gate_p0:9.2f}{gate_p1:7.2f}")
    return "\n".join(lines)
