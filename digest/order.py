# ==========================================================================
#  order.py : a D3L gate's supply charge by order of its inputs
# ==========================================================================
import itertools
import os
import re

from char import spice

from .deck import DigestError, assemble, each

WINDOWS = (1, 2, 3, 4)
WINDOW_NAMES = {1: "all-zero spacer to D", 2: "D to all-one spacer",
                3: "all-one spacer to D", 4: "D to all-zero spacer"}
MEASURE = re.compile(r"^\.meas\s+tran\s+(q_d[01]+_[a-z]+_w[0-9]+_fc)\s", re.M | re.I)
LINE = re.compile(r"^\s*(q_d[01]+_[a-z]+_w[0-9]+_fc)\s*=\s*(\S+)", re.M | re.I)
DEVICE = re.compile(r"^\s*[xm]\S*\s.*\bsky130_fd_pr__\w+", re.M | re.I)


def name(data, order, window):
    return f"q_d{data}_{order}_w{window}_fc"


def combinations(inputs):
    """Every data value and every order of arrival of that many inputs."""
    data = ["".join(bits) for bits in itertools.product("01", repeat=inputs)]
    orders = ["".join(letters) for letters in itertools.permutations("abcdefgh"[:inputs])]
    return data, orders


def layout(deck_text, source="deck"):
    """Data values and orders that a deck measures; a deck short of any of them fails."""
    measured = [key.lower() for key in MEASURE.findall(deck_text)]
    if not measured:
        raise DigestError(f"{source}: measures no charge")
    inputs = len(measured[0].split("_")[1]) - 1
    data, orders = combinations(inputs)
    expected = {name(value, order, window) for value in data for order in orders for window in WINDOWS}
    seen = set()
    for key in measured:
        if key not in expected:
            raise DigestError(f"{source}: {key} is not a charge of {inputs} inputs")
        if key in seen:
            raise DigestError(f"{source}: {key} is measured twice")
        seen.add(key)
    missing = sorted(expected - seen)
    if missing:
        raise DigestError(f"{source}: no measure of {missing[0]}")
    return data, orders


def charges(log, data, orders, source="log"):
    """Every window's charge in fC, by (data, order, window); a missing, extra, repeated or unread one fails."""
    expected = {name(value, order, window) for value in data for order in orders for window in WINDOWS}
    found = {}
    for match in LINE.finditer(log):
        key = match.group(1).lower()
        if key not in expected:
            raise DigestError(f"{source}: {key} is not measured by the deck")
        if key in found:
            raise DigestError(f"{source}: {key} is printed twice")
        try:
            found[key] = float(match.group(2))
        except ValueError:
            raise DigestError(f"{source}: {key} = {match.group(2)} is not a number") from None
    result = {}
    for value in data:
        for order in orders:
            for window in WINDOWS:
                key = name(value, order, window)
                if key not in found:
                    raise DigestError(f"{source}: no {key}")
                result[(value, order, window)] = found[key]
    return result


def keys(values):
    data = sorted({value for value, _, _ in values})
    orders = sorted({order for _, order, _ in values})
    return data, orders


def spreads(values):
    """Greatest less least charge over the orders, with the orders of each, by (data, window)."""
    data, orders = keys(values)
    found = {}
    for value in data:
        for window in WINDOWS:
            charge = {order: values[(value, order, window)] for order in orders}
            high = max(orders, key=charge.get)
            low = min(orders, key=charge.get)
            found[(value, window)] = (charge[high] - charge[low], high, low)
    return found


def largest_spread(values):
    """order_diff_max_fc and where it lies: (spread, data, window, highest order, lowest order)."""
    best = None
    for (value, window), (spread, high, low) in spreads(values).items():
        if best is None or spread > best[0]:
            best = (spread, value, window, high, low)
    return best


def where(values):
    spread, value, window, high, low = largest_spread(values)
    return (f"D = {value}, window {window} ({WINDOW_NAMES[window]}), {high} {values[(value, high, window)]:.3f} "
            f"fC against {low} {values[(value, low, window)]:.3f} fC")


def report(values, label):
    data, orders = keys(values)
    width = max(9, len(data[0]) + 2)
    lines = [label,
             f"  {'D':<{width - 2}}window                 "
             + "".join(f"{order:>9}" for order in orders) + "   spread (fC)"]
    table = spreads(values)
    for value in data:
        for window in WINDOWS:
            charges_fc = "".join(f"{values[(value, order, window)]:9.3f}" for order in orders)
            lines.append(f"  {value:<{width - 2}}{window} {WINDOW_NAMES[window]:<21}{charges_fc}"
                         f"   {table[(value, window)][0]:9.3f}")
    lines.append(f"order_diff_max_fc = {largest_spread(values)[0]:.4f}")
    lines.append(f"  at {where(values)}")
    return "\n".join(lines)


def devices(netlist):
    """Devices of the kit's models in a netlist, the size of a candidate."""
    with open(netlist) as handle:
        return len(DEVICE.findall(handle.read()))


def summary(results, label):
    """One row a netlist: devices, order_diff_max_fc and where it lies, or why it failed."""
    width = max(len(os.path.basename(path)) for path in results)
    lines = [f"order study, {label}",
             f"  {'netlist':<{width}}  devices  order_diff_max_fc  where"]
    for path, result in results.items():
        if isinstance(result, Exception):
            lines.append(f"  {os.path.basename(path):<{width}}  failed: {result}")
            continue
        lines.append(f"  {os.path.basename(path):<{width}}  {devices(path):7d}  {largest_spread(result)[0]:17.4f}"
                     f"  {where(result)}")
    return "\n".join(lines)


def run(deck, netlist, corner, folder):
    """Run the deck on a netlist at one corner; the charges, by (data, order, window)."""
    with open(deck) as handle:
        text = handle.read()
    data, orders = layout(text, deck)
    text = assemble(text, corner, [netlist])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    log = spice.run(path, folder)
    return charges(log, data, orders, path)


def study(deck, netlists, corner, folder, jobs):
    """Charges of each netlist, or the error that stopped it, by path; each runs in FOLDER/NAME/CORNER."""
    names = [os.path.basename(path) for path in netlists]
    if len(set(names)) < len(names):
        raise DigestError(f"two netlists share a file name, and so a run folder: {' '.join(netlists)}")
    return each(lambda path: run(deck, path, corner, os.path.join(folder, os.path.basename(path), corner["name"])),
                netlists, jobs, (DigestError, spice.SpiceError, OSError))
