# ==========================================================================
#  order.py : d3l22_1's supply charge by input order (bench/study/d3l22_order.sp)
# ==========================================================================
import os
import re

from char import spice

from .deck import DigestError, assemble

DATA = ("00", "01", "10", "11")
ORDERS = ("af", "bf")
WINDOWS = (1, 2, 3, 4)
WINDOW_NAMES = {1: "all-zero spacer to D", 2: "D to all-one spacer",
                3: "all-one spacer to D", 4: "D to all-zero spacer"}
LINE = re.compile(r"^\s*(q_d[01]{2}_(?:af|bf)_w[1-4]_fc)\s*=\s*(\S+)", re.M | re.I)


def name(data, order, window):
    return f"q_d{data}_{order}_w{window}_fc"


def charges(log, source="log"):
    """Every window's charge in fC, by (data, order, window); a missing, repeated or unread one fails."""
    found = {}
    for match in LINE.finditer(log):
        key = match.group(1).lower()
        if key in found:
            raise DigestError(f"{source}: {key} is printed twice")
        try:
            found[key] = float(match.group(2))
        except ValueError:
            raise DigestError(f"{source}: {key} = {match.group(2)} is not a number") from None
    result = {}
    for data in DATA:
        for order in ORDERS:
            for window in WINDOWS:
                key = name(data, order, window)
                if key not in found:
                    raise DigestError(f"{source}: no {key}")
                result[(data, order, window)] = found[key]
    return result


def differences(values):
    """A-first less B-first charge for each data value and window."""
    return {(data, window): values[(data, "af", window)] - values[(data, "bf", window)]
            for data in DATA for window in WINDOWS}


def largest_difference(values):
    """The largest |A-first - B-first| over data values and windows, with where it lies."""
    best = None
    for (data, window), difference in differences(values).items():
        if best is None or abs(difference) > abs(best[0]):
            best = (difference, data, window)
    return best


def report(values, label):
    lines = [f"d3l22_order: {label}",
             "  D   window                  A first fC   B first fC   A - B fC"]
    for data in DATA:
        for window in WINDOWS:
            first = values[(data, "af", window)]
            second = values[(data, "bf", window)]
            lines.append(f"  {data}  {window} {WINDOW_NAMES[window]:<21} {first:11.3f}  {second:11.3f}  "
                         f"{first - second:9.3f}")
    difference, data, window = largest_difference(values)
    lines.append(f"order_diff_max_fc = {abs(difference):.4f}")
    lines.append(f"  at D = {data}, window {window} ({WINDOW_NAMES[window]}), A first less B first "
                 f"{difference:+.4f} fC")
    return "\n".join(lines)


def run(deck, netlist, corner, folder):
    """Run the deck on a netlist at one corner; the charges, by (data, order, window)."""
    with open(deck) as handle:
        text = assemble(handle.read(), corner, [netlist])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    log = spice.run(path, folder)
    return charges(log, path)
