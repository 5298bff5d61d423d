# ==========================================================================
#  tables.py : reading figures back out of a characterised cell
# ==========================================================================
import bisect

from . import liberty


def interpolate(first, second, rows, x, y):
    """Bilinear value of a table at (x, y), held at the edges of the grid."""
    def bracket(axis, value):
        if len(axis) == 1:
            return 0, 0, 0.0
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        share = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, index + 1, min(max(share, 0.0), 1.0)

    i0, i1, u = bracket(first, x)
    if not second:
        return rows[0][i0] * (1 - u) + rows[0][i1] * u
    j0, j1, v = bracket(second, y)
    return ((1 - u) * (1 - v) * rows[i0][j0] + u * (1 - v) * rows[i1][j0]
            + (1 - u) * v * rows[i0][j1] + u * v * rows[i1][j1])


def arcs(cell):
    """(output, related pin, when, sense, timing group) of each timing arc."""
    out = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            out.append((pin.args[0], timing.get("related_pin"), timing.attributes.get("when", ""),
                        timing.attributes.get("timing_sense", ""), timing))
    return out


def at(group, kind, slew, load):
    found = group.find(kind)
    if not found:
        return None
    first, second, rows = liberty.table(found[0])
    return interpolate(first, second, rows, slew, load)


def span(group, kind):
    first, second, rows = liberty.table(group.one(kind))
    values = [value for row in rows for value in row]
    return min(values), max(values)


def power(cell, output, pin, when, slew, load):
    """Rise plus fall internal energy of an output arc, in the library's unit."""
    for group in cell.one("pin", output).find("internal_power"):
        if group.get("related_pin") == pin and group.attributes.get("when", "") == when:
            return at(group, "rise_power", slew, load) + at(group, "fall_power", slew, load)
    return None


def edge_power(cell, output, pin, slew, load):
    """Rise plus fall internal energy where each output edge has its own arc, as in a cell with state;
    where several conditions give an edge, the costliest of them (each condition's entry is that of
    its slowest held state)."""
    groups = [group for group in cell.one("pin", output).find("internal_power") if group.get("related_pin") == pin]
    rises = [at(group, "rise_power", slew, load) for group in groups if group.find("rise_power")]
    falls = [at(group, "fall_power", slew, load) for group in groups if group.find("fall_power")]
    if not rises or not falls:
        return None
    return max(rises) + max(falls)


def leakage(cell):
    states = [(group.attributes.get("when", ""), float(group.get("value"))) for group in cell.find("leakage_power")]
    return float(cell.get("cell_leakage_power")), states
