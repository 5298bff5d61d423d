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
#  Plan of a cell with state
# --------------------------------------------------------------------------
# Each edge starts from a held state that a walk of single input moves
# sets up, from a vector that sets the nodes whatever they held. The walk
# works on any netlist, where an initial condition would need node names.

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


def state_groups(cell):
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
    guess = setup["window"]
    factor = guess["factor"].get(corner["process"], max(guess["factor"].values()))
    load = cell["grid"]["loads"][point["load"]] * 1e-12 + 2e-15
    return (1.2 * ramp_time(cell, setup, point["slew"])
            + factor * (guess["intrinsic_ps"] * 1e-12 + guess["tail"] * guess["drive_kohm"] * 1e3 * load))


def step(cell, setup, point):
    """Largest transient step of a point: the limit, or a share of a fast input ramp."""
    limit = setup["run"]["max_step_ps"] * 1e-12
    return min(limit, setup["run"]["step_per_ramp"] * ramp_time(cell, setup, point["slew"]))


def batches(cell, corner, setup, points):
    """Points with like steps and windows, a batch for each transient."""
    copies = setup["run"]["copies"]
    order = sorted(range(len(points)), key=lambda index: (step(cell, setup, points[index]),
                                                          window(cell, corner, setup, points[index]),
                                                          points[index].get("events", 2), index))
    out = []
    for start in range(0, len(order), copies):
        members = order[start:start + copies]
        span = max(window(cell, corner, setup, points[index]) for index in members)
        out.append({"points": members, "window": round(span * 1e12 / 50 + 0.5) * 50e-12,
                    "step": min(step(cell, setup, points[index]) for index in members)})
    return out


# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------

def ramp_time(cell, setup, slew):
    return cell["grid"]["slews"][slew] * 1e-9 / (setup["thresholds"]["slew_high"] - setup["thresholds"]["slew_low"])


def pwl(points):
    return "[ " + " ".join(f"{value:.6e}" for pair in points for value in pair) + " ]"


def waves(cell, vectors, first, span, ramp, vdd):
    """Each input's pwl for a run of vectors: the first at time 0, then one every span from first."""
    out = {}
    for pin in cell["inputs"]:
        wave = [(0, vdd * vectors[0][pin])]
        for number in range(1, len(vectors)):
            if vectors[number][pin] != vectors[number - 1][pin]:
                at = first + (number - 1) * span
                wave += [(at, vdd * vectors[number - 1][pin]), (at + ramp, vdd * vectors[number][pin])]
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
    lines = [f"char {cell['name']} {corner['name']}",
             f".lib \"{models}\" {corner['process']}",
             f".include \"{os.path.abspath(cell['netlist'])}\"",
             f".temp {corner['temp']}"]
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
                for pin, wave in waves(cell, item["vectors"], first, slot, ramp, vdd).items():
                    lines.append(f"alter @vin_{pin}_{copy}[pwl] = {pwl(wave)}")
            stop = first + max(len(item["vectors"]) for item in chunk) * slot + hold["time_us"] * 1e-6
            lines += [f"tran 1e-12 {stop:.6e} 0 {hold['time_us'] * 1e-6 / hold['steps']:.3e}",
                      f"write hold_{start // copies}.raw", "destroy all"]
        lines += ["option method=trap", f"option gmin={setup['run']['gmin']:.1e}"]

    # switching: one transient a batch
    first = setup["run"]["first_edge_ps"] * 1e-12
    for batch in work:
        span = batch["window"]
        longest = 0
        for copy in range(copies):
            point = points[batch["points"][copy] if copy < len(batch["points"]) else batch["points"][0]]
            group = groups[point["group"]]
            ramp = ramp_time(cell, setup, point["slew"])
            longest = max(longest, len(group["vectors"]) - 1)
            for pin, wave in waves(cell, group["vectors"], first, span, ramp, vdd).items():
                lines.append(f"alter @vin_{pin}_{copy}[pwl] = {pwl(wave)}")
            for output in cell["outputs"]:
                lines.append(f"alter cl_{output}_{copy} = {cell['grid']['loads'][point['load']] * 1e-12:.6e}")
        stop = first + longest * span + setup["run"]["energy_tail_ps"] * 1e-12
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
    first = setup["run"]["first_edge_ps"] * 1e-12
    span = batch["window"]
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
        checks = [(first + number * span, expected) for number, expected in enumerate(group["expected"])]
        held_check(cell, group, checks, time_axis, outputs, vdd, tolerance)
        settled = all(measure.settled(time_axis, outputs[output], at, vdd * expected[output], vdd, tolerance)
                      for at, expected in checks for output in cell["outputs"])
        if not settled:
            unsettled.append(index)
            continue
        load = cell["grid"]["loads"][point["load"]] * 1e-12
        result = {"edges": {}}
        for edge, number in group["events"].items():
            start = first + (number - 1) * span
            stop = start + span
            # The last edge's energy runs on to the end of the transient: inner
            # nodes charged through a conducting stack keep drawing a tail of
            # current after the output has settled. Leakage over the window
            # is left in; at picowatts it is far below a femtojoule.
            if number == len(group["vectors"]) - 1:
                stop = time_axis[-1]
            energy = measure.supply_energy(time_axis, supply, vdd, start, stop)
            charge = -measure.charge(time_axis, driver, start, stop)
            entry = {"energy": energy, "charge": charge, "outputs": {}}
            for output in group["measured"][edge]:
                rising = group["expected"][number][output] == 1
                delay, slew = measure.edge(time_axis, source, outputs[output], vdd, edge == "rise", rising,
                                           start, stop, low, high)
                entry["outputs"][output] = {"rising": rising, "delay": delay, "slew": slew,
                                            "internal": energy - 0.5 * load * vdd * vdd,
                                            "from": measure.level(time_axis, outputs[output], start)}
            result["edges"][edge] = entry
        results[index] = result
    return results, unsettled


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
        rise_cap = max(by_point[(number, named_slew, 0)]["edges"]["rise"]["charge"] for number in mine) / vdd
        fall_cap = max(-by_point[(number, named_slew, 0)]["edges"]["fall"]["charge"] for number in mine) / vdd
        entry = {"name": pin, "rise_capacitance": rise_cap * 1e12, "fall_capacitance": fall_cap * 1e12,
                 "capacitance": 0.5 * (rise_cap + fall_cap) * 1e12}
        quiet = [number for number in mine if not groups[number]["sensitized"]]
        if quiet:
            entry["rise_power"] = [sum(by_point[(number, slew, 0)]["edges"]["rise"]["energy"]
                                       for number in quiet) / len(quiet) * 1e12 for slew in range(len(slews))]
            entry["fall_power"] = [sum(by_point[(number, slew, 0)]["edges"]["fall"]["energy"]
                                       for number in quiet) / len(quiet) * 1e12 for slew in range(len(slews))]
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
                    if output in group["measured"][edge]:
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
    arc.update(edge_tables(slews, loads, direction, lambda i, j: slowest(
        [by_point[(number, i, j)]["edges"][edge]["outputs"][output] for number, edge in members])))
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
        """The output's rise and fall in one side state's run, by output edge."""
        found = {}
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

def run(cell_name, corner, setup, root, folder, step_ps=None, pins=None):
    """Characterise one cell; step_ps, where given, sets one largest step for every transient."""
    started = time.monotonic()
    cell = cells.load(cell_name, root, setup, corner)
    groups, points = plan(cell)
    if pins:
        keep = {number for number, group in enumerate(groups) if group["pin"] in pins}
        points = [point for point in points if point["group"] in keep]
    work = batches(cell, corner, setup, points)
    for number, batch in enumerate(work):
        batch["name"] = number
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith((".raw", ".sp", ".log")):
            os.remove(os.path.join(folder, name))

    results, leakage, analysis = {}, None, []
    pending = work
    copies = setup["run"]["copies"]
    for attempt in range(setup["run"]["attempts"]):
        deck_path = os.path.join(folder, f"char_{attempt}.sp")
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
                retry.append({"points": unsettled, "window": 2 * batch["window"], "step": batch["step"],
                              "name": f"{batch['name']}r{attempt + 1}"})
        pending = retry
        if not pending:
            break
    if pending:
        missing = sum(len(batch["points"]) for batch in pending)
        raise CharError(f"{cell_name} {corner['name']}: {missing} points did not settle after "
                        f"{setup['run']['attempts']} attempts")

    if pins:
        return {"cell": cell, "groups": groups, "points": points, "results": results, "leakage": leakage}
    tables = assemble(cell, corner, setup, groups, points, results, leakage)
    stats = {"cell": cell_name, "corner": corner["name"], "points": len(points),
             "sweeps": sum(1 for group in groups if group["sensitized"]),
             "groups": len(groups), "attempts": len(analysis),
             "transients": sum(item["transients"] for item in analysis),
             "analysis_s": sum(item["seconds"] for item in analysis),
             "wall_s": time.monotonic() - started}
    return {"cell": cell, "tables": tables, "stats": stats}
