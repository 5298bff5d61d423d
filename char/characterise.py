# ==========================================================================
#  characterise.py : one cell at one corner, in one ngspice process
# ==========================================================================
import os
import re
import time

from . import cell as cells
from . import expr, measure, spice, state


class CharError(RuntimeError):
    pass


# --------------------------------------------------------------------------
#  Plan: what each simulated copy does
# --------------------------------------------------------------------------

def plan(cell):
    """Groups of points: an input that rises and then falls, each edge from its own held state."""
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    groups = state_groups(cell) if cell.get("statetable") else combinational_groups(cell)
    points = []
    for number, group in enumerate(groups):
        load_range = range(len(loads)) if group["sensitized"] else range(1)
        for slew in range(len(slews)):
            for load in load_range:
                points.append({"group": number, "slew": slew, "load": load, "events": len(group["vectors"]) - 1})
    return groups, points


def combinational_groups(cell):
    """An input toggling with the other inputs held."""
    groups = []
    for pin in cell["inputs"]:
        others = [other for other in cell["inputs"] if other != pin]
        for side in cells.states(others):
            low = cells.outputs_at(cell, dict(side, **{pin: 0}))
            high = cells.outputs_at(cell, dict(side, **{pin: 1}))
            sensitized = [output for output in cell["outputs"] if low[output] != high[output]]
            groups.append({"pin": pin, "side": side, "low": low, "high": high, "sensitized": sensitized,
                           "vectors": [dict(side, **{pin: 0}), dict(side, **{pin: 1}), dict(side, **{pin: 0})],
                           "expected": [low, high, low], "events": {"rise": 1, "fall": 2},
                           "measured": {"rise": sensitized, "fall": sensitized}})
    return groups


# --------------------------------------------------------------------------
#  Cut sweep: every side state at the probes, the grid for the slowest
# --------------------------------------------------------------------------
# A table entry is the slowest side state's, so only that state needs the
# whole grid. The probes are the named point and the ends of the grid's row
# and column through it, where the order of two side states turns if it
# turns at all; a state that wins at any probe by more than the margin is
# swept whole as well. A quiet side state (no output switches) runs at the
# named slew, and one of each input's quiet states over every slew.

def named_point(cell, setup):
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    return (min(range(len(slews)), key=lambda i: abs(slews[i] - setup["named"]["slew"])),
            min(range(len(loads)), key=lambda j: abs(loads[j] - setup["named"]["load"])))


def probe_points(cell, setup):
    last_slew, last_load = len(cell["grid"]["slews"]) - 1, len(cell["grid"]["loads"]) - 1
    slew, load = named_point(cell, setup)
    found = []
    for point in [(slew, load), (slew, 0), (slew, last_load), (0, load), (last_slew, load)]:
        if point not in found:
            found.append(point)
    return found


def probes(cell, setup, groups, points):
    """Indices of the points run first: the probes of each side state, every point of a side state
    that is the only one of some arc, which is swept anyway, and of a quiet one the named slew in a
    cell with state and every slew in a combinational cell, whose few quiet states are cheap."""
    kept = set(probe_points(cell, setup))
    slew, _ = named_point(cell, setup)
    alone = {members[0][0] for members in arc_members(cell, groups).values()
             if len({number for number, _ in members}) == 1}
    quiet_whole = not cell.get("statetable")
    return [index for index, point in enumerate(points)
            if (point["slew"], point["load"]) in kept or point["group"] in alone
            or (not groups[point["group"]]["sensitized"] and (quiet_whole or point["slew"] == slew))]


def arc_members(cell, groups):
    """The side states of each arc, by (pin, output, output edge, sense), each as (group, input edge)."""
    found = {}
    for number, group in enumerate(groups):
        for edge in ("rise", "fall"):
            for output in group["measured"].get(edge, []):
                if "situations" in group:
                    rising = group["situations"][edge]["after"][output] == 1
                    sense = "positive_unate" if rising == (edge == "rise") else "negative_unate"
                else:
                    sense = "positive_unate" if group["high"][output] == 1 else "negative_unate"
                    rising = (sense == "positive_unate") == (edge == "rise")
                key = (group["pin"], output, "rise" if rising else "fall", sense)
                found.setdefault(key, []).append((number, edge))
    return found


def pick(cell, setup, groups, points, results):
    """Groups to sweep whole: for each arc the slowest side state at the named point, and any that
    is slower than every one picked by more than the margin at another probe; for the energy of a
    combinational arc, any side state whose rise and fall draw more than every picked one's by
    more than the energy margin."""
    at = {}
    for index, result in results.items():
        point = points[index]
        at[(point["group"], point["slew"], point["load"])] = result
    named = named_point(cell, setup)
    others = [point for point in probe_points(cell, setup) if point != named]

    def value(number, point, edge, output, key):
        result = at.get((number, *point))
        if result is None:
            raise CharError(f"{cell['name']}: no probe of {groups[number]['pin']} at slew {point[0]}, load {point[1]}")
        entry = result["edges"][edge]["outputs"].get(output)
        if entry is None:
            raise CharError(f"{cell['name']}: the probe of {groups[number]['pin']} at slew {point[0]}, "
                            f"load {point[1]} has no {edge} of {output}")
        return entry[key]

    def greatest(candidates, point, measure):
        best = None
        for candidate in candidates:
            if best is None or measure(candidate, point) > measure(best, point):
                best = candidate
        return best

    def choose(candidates, measure, margin, chosen):
        chosen = chosen or [greatest(candidates, named, measure)]
        for point in [named] + others:
            best = greatest(candidates, point, measure)
            if best not in chosen and measure(best, point) > (1 + margin) * max(
                    measure(item, point) for item in chosen):
                chosen.append(best)
        return chosen

    playing = {point["group"] for point in points}
    picked = set()
    for (pin, output, direction, sense), members in arc_members(cell, groups).items():
        members = [member for member in members if member[0] in playing]
        if not members:
            continue
        chosen = choose(members, lambda item, point: value(item[0], point, item[1], output, "delay"),
                        setup["cut"]["margin"], [])
        picked.update(number for number, _ in chosen)
        if "situations" in groups[members[0][0]]:
            continue
        # energy from the slowest state unless another draws more by the energy margin
        both = sorted({number for number, _ in members})
        chosen = choose(both, lambda number, point: sum(
            value(number, point, edge, output, "internal") for edge in ("rise", "fall")),
            setup["cut"]["energy_margin"], [number for number in both if number in picked])
        picked.update(chosen)

    # the quiet state of each input and edge nearest the mean of its quiet states
    for pin in cell["inputs"]:
        for edge in ("rise", "fall"):
            quiet = [number for number, group in enumerate(groups) if number in playing
                     and group["pin"] == pin and not group["sensitized"] and edge in group["events"]]
            if not quiet:
                continue
            energy = {}
            for number in quiet:
                result = at.get((number, named[0], 0))
                if result is None:
                    raise CharError(f"{cell['name']}: no probe of {pin} at slew {named[0]}, load 0")
                energy[number] = result["edges"][edge]["energy"]
            mean = sum(energy.values()) / len(energy)
            picked.add(min(quiet, key=lambda number: (abs(energy[number] - mean), number)))
    return sorted(picked)


# --------------------------------------------------------------------------
#  Plan of a cell with state
# --------------------------------------------------------------------------
# Each edge starts from a held state. Where every node is shown by an
# output, the outputs are forced to the state's levels at the start and let
# go before the edge: the feedback devices set the inner nodes, on any
# netlist, where an initial condition would need their names. Otherwise a
# walk of single input moves sets the state up, from a vector that sets the
# nodes whatever they held.

def situations(cell, pin):
    """Each held state with pin at 0 (rise) or at 1 (fall), and what the edge of pin does there."""
    table, inputs = cell["statetable"], cell["inputs"]
    index = inputs.index(pin)
    found = {"rise": [], "fall": []}
    for vector, held in state.held_states(table, inputs):
        moved = vector[:index] + (1 - vector[index],) + vector[index + 1:]
        after = state.settle(table, dict(zip(inputs, moved)), held)
        before_levels = cells.outputs_at(cell, dict(zip(inputs, vector)), held)
        after_levels = cells.outputs_at(cell, dict(zip(inputs, moved)), after)
        found["rise" if vector[index] == 0 else "fall"].append({
            "start": (vector, held), "end": (moved, after),
            "side": {name: level for name, level in zip(inputs, vector) if name != pin},
            "before": before_levels, "after": after_levels,
            "switched": [output for output in cell["outputs"] if before_levels[output] != after_levels[output]]})
    return found


def pairs(found):
    """Rises paired with falls: switching with switching, quiet with quiet, the shorter list repeated."""
    out = []
    for busy in (True, False):
        rises = [item for item in found["rise"] if bool(item["switched"]) == busy]
        falls = [item for item in found["fall"] if bool(item["switched"]) == busy]
        if not rises and not falls:
            continue
        rises = rises or found["rise"]
        falls = falls or found["fall"]
        for index in range(max(len(rises), len(falls))):
            out.append((rises[index % len(rises)], falls[index % len(falls)]))
    return out


def shown_nodes(cell):
    """Each statetable node and the output whose function is that node alone, if every node has one."""
    found = {}
    for output in cell["outputs"]:
        text = cell["function"][output].strip()
        if text in cell["statetable"]["nodes"]:
            found.setdefault(text, output)
    return found if len(found) == len(cell["statetable"]["nodes"]) else None


def state_groups(cell):
    """A group for each edge from each held state: the outputs that show the nodes are held at
    the state's levels through switches, which open before the edge, so no walk is needed. A cell
    whose nodes are not all shown walks to each state, a rise and a fall a group."""
    shown = shown_nodes(cell)
    if shown is None:
        return walked_groups(cell)
    table, inputs = cell["statetable"], cell["inputs"]
    try:
        state.check_reach(table, inputs)
        groups = []
        for pin in inputs:
            found = situations(cell, pin)
            for edge in ("rise", "fall"):
                for item in found[edge]:
                    held = dict(zip(table["nodes"], item["start"][1]))
                    groups.append({"pin": pin, "sensitized": item["switched"],
                                   "vectors": [dict(zip(inputs, item["start"][0])), dict(zip(inputs, item["end"][0]))],
                                   "expected": [item["before"], item["after"]], "events": {edge: 1},
                                   "measured": {edge: item["switched"]}, "situations": {edge: item},
                                   "force": {output: held[node] for node, output in shown.items()}})
    except state.StateError as error:
        raise CharError(f"{cell['name']}: {error}") from None
    return groups


def walked_groups(cell):
    table, inputs = cell["statetable"], cell["inputs"]
    try:
        sources = state.check_reach(table, inputs)
        groups = []
        for pin in inputs:
            for rise, fall in pairs(situations(cell, pin)):
                lead = state.walk(table, inputs, sources, rise["start"])
                between = state.walk(table, inputs, [rise["end"]], fall["start"])
                walk = lead + [rise["end"][0]] + between[1:] + [fall["end"][0]]
                vectors = [dict(zip(inputs, vector)) for vector in walk]
                held = next(nodes for vector, nodes in sources if vector == lead[0])
                expected = []
                for values in vectors:
                    held = state.settle(table, values, held)
                    expected.append(cells.outputs_at(cell, values, held))
                sensitized = [output for output in cell["outputs"] if output in rise["switched"] + fall["switched"]]
                groups.append({"pin": pin, "sensitized": sensitized, "vectors": vectors, "expected": expected,
                               "events": {"rise": len(lead), "fall": len(lead) + len(between)},
                               "measured": {"rise": rise["switched"], "fall": fall["switched"]},
                               "situations": {"rise": rise, "fall": fall}})
    except state.StateError as error:
        raise CharError(f"{cell['name']}: {error}") from None
    return groups


def holds(cell):
    """Each held state for leakage: its walk, its output levels and its condition, which names the outputs."""
    table, inputs = cell["statetable"], cell["inputs"]
    try:
        sources = state.check_reach(table, inputs)
        out = []
        for vector, held in state.held_states(table, inputs):
            values = dict(zip(inputs, vector))
            levels = cells.outputs_at(cell, values, held)
            walk = state.walk(table, inputs, sources, (vector, held))
            out.append({"vectors": [dict(zip(inputs, step)) for step in walk], "outputs": levels,
                        "when": expr.minterm(inputs + cell["outputs"], dict(values, **levels))})
    except state.StateError as error:
        raise CharError(f"{cell['name']}: {error}") from None
    whens = [item["when"] for item in out]
    if len(set(whens)) != len(whens):
        raise CharError(f"{cell['name']}: two held states show the same outputs, so no condition on pins "
                        "tells them apart")
    return out


def window(cell, corner, setup, point):
    """First guess of the time an edge needs to settle, in s."""
    guess = cell.get("window", setup["window"])
    factor = guess["factor"].get(corner["process"], max(guess["factor"].values()))
    load = cell["grid"]["loads"][point["load"]] * 1e-12 + 2e-15
    return (1.2 * ramp_time(cell, setup, point["slew"])
            + factor * (guess["intrinsic_ps"] * 1e-12 + guess["tail"] * guess["drive_kohm"] * 1e3 * load))


def step(cell, corner, setup, point):
    """Largest transient step of a point: the limit, or a share of a long window, and at most a
    share of the input ramp."""
    limit = max(setup["run"]["max_step_ps"] * 1e-12, setup["run"]["step_per_window"] * window(cell, corner, setup, point))
    return min(limit, setup["run"]["step_per_ramp"] * ramp_time(cell, setup, point["slew"]))


def forced_outputs(cell):
    shown = shown_nodes(cell) if cell.get("statetable") else None
    return sorted(shown.values()) if shown else []


def first_edge(setup, group):
    """Time of a group's first edge: after the switches that force its outputs have opened."""
    run = setup["run"]
    return (run["first_edge_ps"] + (run["force_ps"] + run["release_ps"] if group.get("force") else 0)) * 1e-12


def spans(cell, corner, setup, group, point, scale=1):
    """Each event's time: the point's window where an output switches, the window at the least
    load where none does, so that a long walk to a held state is not run at the largest load."""
    switching = 50e-12 * round(window(cell, corner, setup, point) * 1e12 / 50 + 0.5) * scale
    quiet = 50e-12 * round(window(cell, corner, setup, dict(point, load=0)) * 1e12 / 50 + 0.5) * scale
    return [switching if group["expected"][number] != group["expected"][number - 1] else quiet
            for number in range(1, len(group["vectors"]))]


def batches(cell, corner, setup, groups, points):
    """Points with like steps and lengths, a batch for each transient."""
    copies = setup["run"]["copies"]
    length = lambda index: sum(spans(cell, corner, setup, groups[points[index]["group"]], points[index]))
    order = sorted(range(len(points)), key=lambda index: (step(cell, corner, setup, points[index]), length(index),
                                                          points[index].get("events", 2), index))
    out = []
    for start in range(0, len(order), copies):
        members = order[start:start + copies]
        out.append({"points": members, "scale": 1,
                    "step": min(step(cell, corner, setup, points[index]) for index in members)})
    return out


# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------

def ramp_time(cell, setup, slew):
    return cell["grid"]["slews"][slew] * 1e-9 / (setup["thresholds"]["slew_high"] - setup["thresholds"]["slew_low"])


def pwl(points):
    return "[ " + " ".join(f"{value:.6e}" for pair in points for value in pair) + " ]"


def starts(first, times):
    """Time of each event and, last, the end of the run: events follow one another from first."""
    out = [first]
    for time in times:
        out.append(out[-1] + time)
    return out


def waves(cell, vectors, first, times, ramp, vdd):
    """Each input's pwl for a run of vectors: the first at time 0, then each at its event's start."""
    at = starts(first, times)
    out = {}
    for pin in cell["inputs"]:
        wave = [(0, vdd * vectors[0][pin])]
        for number in range(1, len(vectors)):
            if vectors[number][pin] != vectors[number - 1][pin]:
                wave += [(at[number - 1], vdd * vectors[number - 1][pin]),
                         (at[number - 1] + ramp, vdd * vectors[number][pin])]
        out[pin] = wave
    return out


def deck(cell, corner, setup, groups, points, work, leakage, step_ps=None):
    """Text of one deck: the copies, the leakage states, then each batch."""
    vdd = float(corner["vdd"])
    copies = setup["run"]["copies"]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CharError("PDK_ROOT is not set")
    models = os.path.join(kit, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(models):
        raise CharError(f"{models}: no such model library")
    forced = forced_outputs(cell)
    lines = [f"char {cell['name']} {corner['name']}",
             f".lib \"{models}\" {corner['process']}",
             f".include \"{os.path.abspath(cell['netlist'])}\"",
             f".temp {corner['temp']}",
             f".option {setup['run']['solver']}"]
    for copy in range(copies):
        lines.append(f"vsup_{copy} vdd_{copy} 0 {vdd}")
        for pin in cell["inputs"]:
            lines.append(f"vin_{pin}_{copy} in_{pin}_{copy} 0 pwl(0 0)")
        nodes = []
        for port in cell["ports"]:
            if port in cell["inputs"]:
                nodes.append(f"in_{port}_{copy}")
            elif port in cell["outputs"]:
                nodes.append(f"out_{port}_{copy}")
            elif cells.SUPPLY_LEVELS[port] == "vdd":
                nodes.append(f"vdd_{copy}")
            else:
                nodes.append("0")
        lines.append(f"x{copy} {' '.join(nodes)} {cell['name']}")
        for output in cell["outputs"]:
            lines.append(f"cl_{output}_{copy} out_{output}_{copy} 0 1e-15")
        if forced:
            lines.append(f"vgrip_{copy} grip_{copy} 0 pwl(0 0)")
        for output in forced:
            lines += [f"vforce_{output}_{copy} force_{output}_{copy} 0 pwl(0 0)",
                      f"sforce_{output}_{copy} out_{output}_{copy} force_{output}_{copy} grip_{copy} 0 grip"]
    if forced:
        lines.append(f".model grip sw vt=0.5 vh=0.2 ron={setup['run']['force_ohm']} roff=1e15")
    saved = []
    for copy in range(copies):
        saved += [f"in_{pin}_{copy}" for pin in cell["inputs"]]
        saved += [f"out_{output}_{copy}" for output in cell["outputs"]]
        saved += [f"vsup_{copy}#branch"] + [f"vin_{pin}_{copy}#branch" for pin in cell["inputs"]]
    lines += [".control", "set num_threads=1", "set filetype=binary", "save time " + " ".join(saved)]

    # leakage: every input state, a copy each. gmin is lowered for the
    # operating points because 1e-12 S on each node would add about 10 pW.
    if leakage and not cell.get("statetable"):
        lines.append(f"option gmin={setup['run']['leakage_gmin']:.1e}")
        all_states = list(cells.states(cell["inputs"]))
        for start in range(0, len(all_states), copies):
            chunk = all_states[start:start + copies]
            for copy in range(copies):
                values = chunk[copy] if copy < len(chunk) else chunk[0]
                for pin in cell["inputs"]:
                    lines.append(f"alter @vin_{pin}_{copy}[pwl] = {pwl([(0, vdd * values[pin])])}")
            lines += ["op", f"write leak_{start // copies}.raw", "destroy all"]
        lines.append(f"option gmin={setup['run']['gmin']:.1e}")

    # leakage of a cell with state: an operating point could settle in either
    # held state, so each is walked to and then held until its inner nodes
    # reach their DC levels. Gear steps are used because trapezoidal steps of
    # tens of us ring on the stiff inner nodes and swamp picowatts.
    if leakage and cell.get("statetable"):
        hold = setup["hold"]
        lines += [f"option gmin={setup['run']['leakage_gmin']:.1e}", "option method=gear"]
        states = holds(cell)
        slot, ramp = hold["slot_ps"] * 1e-12, hold["ramp_ps"] * 1e-12
        first = setup["run"]["first_edge_ps"] * 1e-12
        for start in range(0, len(states), copies):
            chunk = states[start:start + copies]
            for copy in range(copies):
                item = chunk[copy] if copy < len(chunk) else chunk[0]
                times = [slot] * (len(item["vectors"]) - 1)
                for pin, wave in waves(cell, item["vectors"], first, times, ramp, vdd).items():
                    lines.append(f"alter @vin_{pin}_{copy}[pwl] = {pwl(wave)}")
                if forced:
                    lines.append(f"alter @vgrip_{copy}[pwl] = {pwl([(0, 0)])}")
                for output in forced:
                    lines.append(f"alter @vforce_{output}_{copy}[pwl] = {pwl([(0, vdd * item['outputs'][output])])}")
            stop = first + max(len(item["vectors"]) for item in chunk) * slot + hold["time_us"] * 1e-6
            lines += [f"tran 1e-12 {stop:.6e} 0 {hold['time_us'] * 1e-6 / hold['steps']:.3e}",
                      f"write hold_{start // copies}.raw", "destroy all"]
        lines += ["option method=trap", f"option gmin={setup['run']['gmin']:.1e}"]

    # switching: one transient a batch
    force, release = setup["run"]["force_ps"] * 1e-12, setup["run"]["release_ps"] * 1e-12
    for batch in work:
        longest = 0
        for copy in range(copies):
            point = points[batch["points"][copy] if copy < len(batch["points"]) else batch["points"][0]]
            group = groups[point["group"]]
            ramp = ramp_time(cell, setup, point["slew"])
            times = spans(cell, corner, setup, group, point, batch["scale"])
            first = first_edge(setup, group)
            longest = max(longest, first + sum(times))
            for pin, wave in waves(cell, group["vectors"], first, times, ramp, vdd).items():
                lines.append(f"alter @vin_{pin}_{copy}[pwl] = {pwl(wave)}")
            for output in cell["outputs"]:
                lines.append(f"alter cl_{output}_{copy} = {cell['grid']['loads'][point['load']] * 1e-12:.6e}")
            if forced:
                grip = [(0, 1.0), (force, 1.0), (force + release / 10, 0.0)] if group.get("force") else [(0, 0)]
                lines.append(f"alter @vgrip_{copy}[pwl] = {pwl(grip)}")
            for output in forced:
                level = vdd * group.get("force", {}).get(output, 0)
                lines.append(f"alter @vforce_{output}_{copy}[pwl] = {pwl([(0, level)])}")
        stop = longest + setup["run"]["energy_tail_ps"] * 1e-12
        largest = step_ps * 1e-12 if step_ps else batch["step"]
        lines += [f"tran 1e-12 {stop:.6e} 0 {largest:.3e}", "rusage time",
                  f"write batch_{batch['name']}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
#  Measurement of one batch
# --------------------------------------------------------------------------

def measure_batch(cell, corner, setup, groups, points, batch, vectors, path):
    vdd = float(corner["vdd"])
    time_axis = spice.vector(vectors, "time", path)
    tolerance = setup["run"]["settle"]
    low, high = setup["thresholds"]["slew_low"], setup["thresholds"]["slew_high"]
    results, unsettled = {}, []
    for copy, index in enumerate(batch["points"]):
        point = points[index]
        group = groups[point["group"]]
        pin = group["pin"]
        source = spice.vector(vectors, f"v(in_{pin}_{copy})", path)
        supply = spice.vector(vectors, f"i(vsup_{copy})", path)
        driver = spice.vector(vectors, f"i(vin_{pin}_{copy})", path)
        outputs = {output: spice.vector(vectors, f"v(out_{output}_{copy})", path) for output in cell["outputs"]}
        at = starts(first_edge(setup, group), spans(cell, corner, setup, group, point, batch["scale"]))
        checks = list(zip(at, group["expected"]))
        held_check(cell, group, checks, time_axis, outputs, vdd, tolerance)
        settled = all(measure.settled(time_axis, outputs[output], checks[number][0],
                                      vdd * checks[number][1][output], vdd, tolerance)
                      for number in must_settle(group) for output in cell["outputs"])
        if not settled:
            unsettled.append(index)
            continue
        load = cell["grid"]["loads"][point["load"]] * 1e-12
        result = {"edges": {}}
        for edge, number in group["events"].items():
            start, stop = at[number - 1], at[number]
            # The last edge's energy runs on to the end of the transient: inner
            # nodes charged through a conducting stack keep drawing a tail of
            # current after the output has settled. Leakage over the window
            # is left in; at picowatts it is far below a femtojoule.
            if number == len(group["vectors"]) - 1:
                stop = time_axis[-1]
            energy = measure.supply_energy(time_axis, supply, vdd, start, stop)
            charge = -measure.charge(time_axis, driver, start, stop)
            entry = {"energy": energy, "charge": charge, "outputs": {}}
            # Each output that switches takes half its load's C V^2 out of the
            # edge's energy, so that where a register's Q and KO switch together
            # each arc holds the event's internal energy without the other's load
            switched = sum(1 for output in cell["outputs"]
                           if group["expected"][number][output] != group["expected"][number - 1][output])
            for output in group["measured"][edge]:
                rising = group["expected"][number][output] == 1
                delay, slew = measure.edge(time_axis, source, outputs[output], vdd, edge == "rise", rising,
                                           start, stop, low, high)
                entry["outputs"][output] = {"rising": rising, "delay": delay, "slew": slew,
                                            "internal": energy - 0.5 * load * vdd * vdd * switched,
                                            "from": measure.level(time_axis, outputs[output], start)}
            result["edges"][edge] = entry
        results[index] = result
    return results, unsettled


def must_settle(group):
    """Checks at which every output must have settled: the start, the end of each event that
    switches an output, the start and end of each measured edge, and the end of the run.

    An event that switches no output is given the unloaded window, and a loaded
    output that it disturbs (a register's KO as a held rail's stack charges)
    may still be coming back then; the next check of this list catches it."""
    expected = group["expected"]
    found = {0, len(expected) - 1}
    found.update(number for number in range(1, len(expected)) if expected[number] != expected[number - 1])
    for number in group["events"].values():
        found.update((number - 1, number))
    return sorted(found)


def held_check(cell, group, checks, time_axis, outputs, vdd, tolerance):
    """An output at the other rail where the walk holds it did not reach its held state.

    This fails at once: a longer window does not mend a walk that sets the
    wrong state, or a netlist that loses it."""
    for number, (at, expected) in enumerate(checks):
        for output, wave in outputs.items():
            if number and group["expected"][number - 1][output] != expected[output]:
                continue
            other = vdd * (1 - expected[output])
            if measure.settled(time_axis, wave, at, other, vdd, tolerance):
                walk = ", ".join(expr.minterm(cell["inputs"], values) for values in group["vectors"][:number + 1])
                raise CharError(f"{cell['name']}: {output} is at {measure.level(time_axis, wave, at):.3g} V after "
                                f"the walk {walk}; the held state needs {expected[output]}")


def leakage_power(cell, corner, vectors_list, copies):
    vdd = float(corner["vdd"])
    out = []
    for start, vectors in enumerate(vectors_list):
        chunk = list(cells.states(cell["inputs"]))[start * copies:(start + 1) * copies]
        for copy, values in enumerate(chunk):
            current = -float(spice.vector(vectors, f"i(vsup_{copy})", "leakage")[0])
            out.append((expr.minterm(cell["inputs"], values), vdd * current * 1e9))
    return out


def held_leakage(cell, corner, setup, states, vectors_list, copies):
    """Supply power at the end of each hold, where every output must still show its held state."""
    vdd = float(corner["vdd"])
    tolerance = setup["run"]["settle"]
    out = []
    for start, vectors in enumerate(vectors_list):
        chunk = states[start * copies:(start + 1) * copies]
        for copy, item in enumerate(chunk):
            for output, level in item["outputs"].items():
                volts = float(spice.vector(vectors, f"v(out_{output}_{copy})", "hold")[-1])
                if abs(volts - vdd * level) > tolerance * vdd:
                    raise CharError(f"{cell['name']}: {output} is at {volts:.3g} V at the end of the hold of "
                                    f"{item['when']}; the held state was lost or never set")
            current = -float(spice.vector(vectors, f"i(vsup_{copy})", "hold")[-1])
            out.append((item["when"], vdd * current * 1e9))
    return out


# --------------------------------------------------------------------------
#  Tables
# --------------------------------------------------------------------------

def assemble(cell, corner, setup, groups, points, results, leakage):
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    vdd = float(corner["vdd"])
    by_point = {}
    for index, point in enumerate(points):
        if index not in results:
            raise CharError(f"{cell['name']}: no result for {groups[point['group']]['pin']} at slew {point['slew']}, "
                            f"load {point['load']}")
        by_point[(point["group"], point["slew"], point["load"])] = results[index]
    named_slew = min(range(len(slews)), key=lambda i: abs(slews[i] - setup["named"]["slew"]))

    inputs = []
    for pin in cell["inputs"]:
        mine = [number for number, group in enumerate(groups) if group["pin"] == pin]
        rise_cap = max(by_point[(number, named_slew, 0)]["edges"]["rise"]["charge"] for number in mine
                       if "rise" in groups[number]["events"]) / vdd
        fall_cap = max(-by_point[(number, named_slew, 0)]["edges"]["fall"]["charge"] for number in mine
                       if "fall" in groups[number]["events"]) / vdd
        entry = {"name": pin, "rise_capacitance": rise_cap * 1e12, "fall_capacitance": fall_cap * 1e12,
                 "capacitance": 0.5 * (rise_cap + fall_cap) * 1e12}
        for edge in ("rise", "fall"):
            quiet = [number for number in mine if not groups[number]["sensitized"] and edge in groups[number]["events"]]
            if quiet:
                entry[f"{edge}_power"] = quiet_power(cell, by_point, pin, quiet, edge, named_slew)
        if ("rise_power" in entry) != ("fall_power" in entry):
            raise CharError(f"{cell['name']}: {pin} has quiet side states for one edge only")
        inputs.append(entry)

    if cell.get("statetable"):
        return dict(state_tables(cell, groups, by_point, leakage), inputs=inputs)

    outputs = []
    for output in cell["outputs"]:
        arcs = []
        for pin in cell["inputs"]:
            mine = [number for number, group in enumerate(groups)
                    if group["pin"] == pin and output in group["sensitized"]]
            senses = {}
            for number in mine:
                positive = groups[number]["high"][output] == 1
                senses.setdefault("positive_unate" if positive else "negative_unate", []).append(number)
            for sense, members in sorted(senses.items()):
                arcs.append(arc_tables(cell, groups, by_point, pin, output, sense, members,
                                       conditional=len(senses) > 1))
        outputs.append({"name": output, "function": cell["function"][output], "arcs": arcs})

    mean = sum(power for _, power in leakage) / len(leakage)
    return {"name": cell["name"], "area": cell["area"], "footprint": cell["footprint"],
            "supplies": cell["supplies"], "slews": slews, "loads": loads,
            "leakage": leakage, "leakage_mean": mean, "inputs": inputs, "outputs": outputs}


def quiet_power(cell, by_point, pin, quiet, edge, named_slew):
    """An input's energy where no output switches, in pJ at each slew: the mean of its quiet states
    at the named slew, shifted over the slews as the mean of those swept over every slew moves."""
    slews = range(len(cell["grid"]["slews"]))
    swept = [number for number in quiet if all((number, slew, 0) in by_point for slew in slews)]
    if not swept:
        raise CharError(f"{cell['name']}: no quiet side state of {pin} was run over every slew")
    energy = lambda members, slew: sum(by_point[(number, slew, 0)]["edges"][edge]["energy"]
                                       for number in members) / len(members)
    missing = [number for number in quiet if (number, named_slew, 0) not in by_point]
    if missing:
        raise CharError(f"{cell['name']}: a quiet side state of {pin} was not run at the named slew")
    shift = energy(quiet, named_slew) - energy(swept, named_slew)
    return [(energy(swept, slew) + shift) * 1e12 for slew in slews]


def state_tables(cell, groups, by_point, leakage):
    """Arcs and leakage of a cell with state: an arc for each output edge, with the side states as its condition."""
    wanted = [item["when"] for item in holds(cell)]
    found = dict(leakage)
    missing = [when for when in wanted if when not in found]
    if missing or len(leakage) != len(wanted):
        raise CharError(f"{cell['name']}: leakage lacks held states {', '.join(missing) or '(repeated states)'}")
    leakage = [(when, found[when]) for when in wanted]

    outputs = []
    for output in cell["outputs"]:
        arcs = []
        for pin in cell["inputs"]:
            edges = {}
            for number, group in enumerate(groups):
                if group["pin"] != pin:
                    continue
                for edge in ("rise", "fall"):
                    if output in group["measured"].get(edge, []):
                        rising = group["situations"][edge]["after"][output] == 1
                        sense = "positive_unate" if rising == (edge == "rise") else "negative_unate"
                        edges.setdefault(("rise" if rising else "fall", sense), []).append((number, edge))
            others = [other for other in cell["inputs"] if other != pin]
            for direction in ("rise", "fall"):
                for sense in ("positive_unate", "negative_unate"):
                    members = edges.get((direction, sense))
                    if members:
                        arcs.append(state_arc(cell, groups, by_point, pin, output, direction, sense, members, others))
        outputs.append({"name": output, "function": cell["function"][output], "arcs": arcs})

    table = cell["statetable"]
    return {"name": cell["name"], "area": cell["area"], "footprint": cell["footprint"],
            "supplies": cell["supplies"], "slews": cell["grid"]["slews"], "loads": cell["grid"]["loads"],
            "leakage": leakage, "leakage_mean": sum(power for _, power in leakage) / len(leakage),
            "statetable": {"inputs": table["inputs"], "nodes": table["nodes"], "rows": table["rows"]},
            "outputs": outputs}


def state_arc(cell, groups, by_point, pin, output, direction, sense, members, others):
    """The tables of one output edge, each entry from the slowest of the held states that make it."""
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    arc = {"pin": pin, "sense": sense}
    if others:
        conditions = []
        for number, edge in members:
            condition = expr.minterm(others, groups[number]["situations"][edge]["side"])
            if condition not in conditions:
                conditions.append(condition)
        arc["when"] = " | ".join(conditions)
    def worst(i, j):
        swept = [(number, edge) for number, edge in members if (number, i, j) in by_point]
        if not swept:
            raise CharError(f"{cell['name']}: no side state of {pin} to {output} was run at slew {i}, load {j}")
        return slowest([by_point[(number, i, j)]["edges"][edge]["outputs"][output] for number, edge in swept])

    arc.update(edge_tables(slews, loads, direction, worst))
    return arc


def slowest(candidates):
    """The candidate of greatest delay; the first of equals."""
    best = None
    for candidate in candidates:
        if best is None or candidate["delay"] > best["delay"]:
            best = candidate
    return best


def arc_tables(cell, groups, by_point, pin, output, sense, members, conditional):
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    arc = {"pin": pin, "sense": sense}
    others = [other for other in cell["inputs"] if other != pin]
    if conditional:
        arc["when"] = " | ".join(expr.minterm(others, groups[number]["side"]) for number in members) \
            if others else ""
    def edges_of(number, i, j):
        """The output's rise and fall in one side state's run, by output edge; none where the
        cut sweep did not run that state."""
        found = {}
        if (number, i, j) not in by_point:
            return found
        for edge in ("rise", "fall"):
            entry = by_point[(number, i, j)]["edges"][edge]["outputs"].get(output)
            if entry:
                found["rise" if entry["rising"] else "fall"] = entry
        return found

    def costliest(i, j):
        """Both edges of the side state whose rise and fall draw the most together."""
        best = None
        for number in members:
            found = edges_of(number, i, j)
            if len(found) == 2:
                total = found["rise"]["internal"] + found["fall"]["internal"]
                if best is None or total > best[0]:
                    best = (total, found)
        if best is None:
            raise CharError(f"{cell['name']}: no side state of {pin} makes both edges of {output}")
        return best[1]

    for direction in ("rise", "fall"):
        def worst(i, j, direction=direction):
            picked = slowest([found[direction] for number in members
                              for found in [edges_of(number, i, j)] if direction in found])
            if picked is None:
                raise CharError(f"{cell['name']}: no {direction} of {output} from {pin}")
            return picked
        # One side state gives both energies: an inner node charged on the rise
        # is emptied on the fall, so a rise and a fall of two states need not add up
        arc.update(edge_tables(slews, loads, direction, worst,
                               lambda i, j, direction=direction: costliest(i, j)[direction]))
    return arc


def edge_tables(slews, loads, direction, worst, energy=None):
    """Delay, transition and internal energy tables of one output edge; worst(i, j) picks each
    timing entry, and energy(i, j), where given, each energy entry."""
    delay, slew, power = [], [], []
    for i in range(len(slews)):
        picked = [worst(i, j) for j in range(len(loads))]
        spent = [energy(i, j) for j in range(len(loads))] if energy else picked
        delay.append([entry["delay"] * 1e9 for entry in picked])
        slew.append([entry["slew"] * 1e9 for entry in picked])
        power.append([entry["internal"] * 1e12 for entry in spent])
    return {f"cell_{direction}": delay, f"{direction}_transition": slew, f"{direction}_power": power}


# --------------------------------------------------------------------------
#  One cell, one corner
# --------------------------------------------------------------------------

def simulate(cell, corner, setup, groups, points, indices, folder, tag, step_ps, results, leakage):
    """Run the points of indices, doubling the spans of a point that has not settled; returns
    the leakage (measured in the first deck where none is given) and each deck's analysis time."""
    work = batches(cell, corner, setup, groups, [points[index] for index in indices])
    for number, batch in enumerate(work):
        batch["points"] = [indices[member] for member in batch["points"]]
        batch["name"] = f"{tag}{number}"
    analysis = []
    pending = work
    copies = setup["run"]["copies"]
    for attempt in range(setup["run"]["attempts"]):
        deck_path = os.path.join(folder, f"char_{tag}{attempt}.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(cell, corner, setup, groups, points, pending, leakage is None, step_ps))
        log = spice.run(deck_path, folder)
        # ngspice's analysis time is cumulative over the process
        totals = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", log)]
        analysis.append({"transients": len(totals), "seconds": max(totals, default=0.0)})
        if leakage is None and cell.get("statetable"):
            states = holds(cell)
            leakage = held_leakage(cell, corner, setup, states,
                                   [spice.read_raw(os.path.join(folder, f"hold_{index}.raw"))
                                    for index in range(-(-len(states) // copies))], copies)
        elif leakage is None:
            count = -(-2 ** len(cell["inputs"]) // copies)
            leakage = leakage_power(cell, corner, [spice.read_raw(os.path.join(folder, f"leak_{index}.raw"))
                                                   for index in range(count)], copies)
        retry = []
        for batch in pending:
            path = os.path.join(folder, f"batch_{batch['name']}.raw")
            found, unsettled = measure_batch(cell, corner, setup, groups, points, batch,
                                             spice.read_raw(path), path)
            results.update(found)
            if unsettled:
                retry.append({"points": unsettled, "scale": 2 * batch["scale"], "step": batch["step"],
                              "name": f"{batch['name']}r{attempt + 1}"})
        pending = retry
        if not pending:
            break
    if pending:
        missing = sum(len(batch["points"]) for batch in pending)
        raise CharError(f"{cell['name']} {corner['name']}: {missing} points did not settle after "
                        f"{setup['run']['attempts']} attempts")
    return leakage, analysis


def run(cell_name, corner, setup, root, folder, step_ps=None, pins=None):
    """Characterise one cell; step_ps, where given, sets one largest step for every transient."""
    started = time.monotonic()
    cell = cells.load(cell_name, root, setup, corner)
    groups, points = plan(cell)
    if pins:
        keep = {number for number, group in enumerate(groups) if group["pin"] in pins}
        points = [point for point in points if point["group"] in keep]
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith((".raw", ".sp", ".log")):
            os.remove(os.path.join(folder, name))

    # every side state at the probes, then the whole grid of those picked
    results = {}
    first = probes(cell, setup, groups, points)
    leakage, analysis = simulate(cell, corner, setup, groups, points, first, folder, "p", step_ps, results, None)
    picked = set(pick(cell, setup, groups, points, results))
    rest = [index for index, point in enumerate(points) if point["group"] in picked and index not in results]
    if rest:
        _, more = simulate(cell, corner, setup, groups, points, rest, folder, "g", step_ps, results, leakage)
        analysis += more
    used = sorted(results)
    points, results = [points[index] for index in used], {number: results[index] for number, index in enumerate(used)}

    if pins:
        return {"cell": cell, "groups": groups, "points": points, "results": results, "leakage": leakage}
    tables = assemble(cell, corner, setup, groups, points, results, leakage)
    stats = {"cell": cell_name, "corner": corner["name"], "points": len(points),
             "sweeps": sum(1 for group in groups if group["sensitized"]),
             "swept": len(picked), "groups": len(groups), "attempts": len(analysis),
             "transients": sum(item["transients"] for item in analysis),
             "analysis_s": sum(item["seconds"] for item in analysis),
             "wall_s": time.monotonic() - started}
    return {"cell": cell, "tables": tables, "stats": stats}
