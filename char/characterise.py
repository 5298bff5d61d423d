# ==========================================================================
#  characterise.py : one cell at one corner, in one ngspice process
# ==========================================================================
import os
import re
import time

from . import cell as cells
from . import expr, measure, spice


class CharError(RuntimeError):
    pass


# --------------------------------------------------------------------------
#  Plan: what each simulated copy does
# --------------------------------------------------------------------------

def plan(cell):
    """Groups of points: an input toggling with the other inputs held."""
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    groups = []
    for pin in cell["inputs"]:
        others = [other for other in cell["inputs"] if other != pin]
        for side in cells.states(others):
            low = cells.outputs_at(cell, dict(side, **{pin: 0}))
            high = cells.outputs_at(cell, dict(side, **{pin: 1}))
            sensitized = [output for output in cell["outputs"] if low[output] != high[output]]
            groups.append({"pin": pin, "side": side, "low": low, "high": high,
                           "sensitized": sensitized})
    points = []
    for number, group in enumerate(groups):
        load_range = range(len(loads)) if group["sensitized"] else range(1)
        for slew in range(len(slews)):
            for load in load_range:
                points.append({"group": number, "slew": slew, "load": load})
    return groups, points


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
                                                          window(cell, corner, setup, points[index]), index))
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
    if leakage:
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

    # switching: one transient a batch
    first = setup["run"]["first_edge_ps"] * 1e-12
    for batch in work:
        span = batch["window"]
        for copy in range(copies):
            point = points[batch["points"][copy] if copy < len(batch["points"]) else batch["points"][0]]
            group = groups[point["group"]]
            ramp = ramp_time(cell, setup, point["slew"])
            for pin in cell["inputs"]:
                if pin == group["pin"]:
                    wave = [(0, 0), (first, 0), (first + ramp, vdd), (first + span, vdd),
                            (first + span + ramp, 0)]
                else:
                    wave = [(0, vdd * group["side"][pin])]
                lines.append(f"alter @vin_{pin}_{copy}[pwl] = {pwl(wave)}")
            for output in cell["outputs"]:
                lines.append(f"alter cl_{output}_{copy} = {cell['grid']['loads'][point['load']] * 1e-12:.6e}")
        stop = first + 2 * span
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
        checks = [(first, group["low"]), (first + span, group["high"]), (first + 2 * span, group["low"])]
        settled = all(measure.settled(time_axis, spice.vector(vectors, f"v(out_{output}_{copy})", path),
                                      at, vdd * expected[output], vdd, tolerance)
                      for at, expected in checks for output in cell["outputs"])
        if not settled:
            unsettled.append(index)
            continue
        load = cell["grid"]["loads"][point["load"]] * 1e-12
        static = [-measure.level(time_axis, supply, at) for at, _ in checks]
        result = {"edges": {}}
        for edge, (start, before, after) in {
                "rise": (first, static[0], static[1]),
                "fall": (first + span, static[1], static[2])}.items():
            stop = start + span
            energy = measure.supply_energy(time_axis, supply, vdd, start, stop, 0.5 * (before + after))
            charge = -measure.charge(time_axis, driver, start, stop)
            entry = {"energy": energy, "charge": charge, "outputs": {}}
            for output in group["sensitized"]:
                wave = spice.vector(vectors, f"v(out_{output}_{copy})", path)
                rising = (group["high"][output] == 1) == (edge == "rise")
                delay, slew = measure.edge(time_axis, source, wave, vdd, edge == "rise", rising,
                                           start, stop, low, high)
                entry["outputs"][output] = {"rising": rising, "delay": delay, "slew": slew,
                                            "internal": energy - 0.5 * load * vdd * vdd}
            result["edges"][edge] = entry
        results[index] = result
    return results, unsettled


def leakage_power(cell, corner, vectors_list, copies):
    vdd = float(corner["vdd"])
    out = []
    for start, vectors in enumerate(vectors_list):
        chunk = list(cells.states(cell["inputs"]))[start * copies:(start + 1) * copies]
        for copy, values in enumerate(chunk):
            current = -float(spice.vector(vectors, f"i(vsup_{copy})", "leakage")[0])
            out.append((expr.minterm(cell["inputs"], values), vdd * current * 1e9))
    return out


# --------------------------------------------------------------------------
#  Tables
# --------------------------------------------------------------------------

def assemble(cell, corner, setup, groups, points, results, leakage):
    slews, loads = cell["grid"]["slews"], cell["grid"]["loads"]
    vdd = float(corner["vdd"])
    by_point = {}
    for index, point in enumerate(points):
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
    for direction in ("rise", "fall"):
        delay, slew, power = [], [], []
        for i in range(len(slews)):
            delay_row, slew_row, power_row = [], [], []
            for j in range(len(loads)):
                candidates = []
                for number in members:
                    for edge in ("rise", "fall"):
                        found = by_point[(number, i, j)]["edges"][edge]["outputs"].get(output)
                        if found and found["rising"] == (direction == "rise"):
                            candidates.append(found)
                worst = slowest(candidates)
                if worst is None:
                    raise CharError(f"{cell['name']}: no {direction} of {output} from {pin}")
                delay_row.append(worst["delay"] * 1e9)
                slew_row.append(worst["slew"] * 1e9)
                power_row.append(worst["internal"] * 1e12)
            delay.append(delay_row)
            slew.append(slew_row)
            power.append(power_row)
        arc[f"cell_{direction}"] = delay
        arc[f"{direction}_transition"] = slew
        arc[f"{direction}_power"] = power
    return arc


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
        if leakage is None:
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
