# ==========================================================================
#  vectors.py : walks, sources and picks of the vector benches
# ==========================================================================

# Timing (ns)
STEP = 5
RAMP = 0.1
BEFORE_EDGE = 0.1

# Walks
SQUARE = ["00", "01", "11", "10", "00", "10", "11", "01", "00"]


def cube_circuit(width):
    """Every directed edge of the width-cube once, from all zeros back to it (Hierholzer, A flipped first)."""
    unused = {vector: [vector ^ (1 << bit) for bit in reversed(range(width))] for vector in range(1 << width)}
    stack, circuit = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop(0))
        else:
            circuit.append(stack.pop())
    return [format(vector, f"0{width}b") for vector in reversed(circuit)]


def rows(words, per_row, gap=" "):
    return [gap.join(words[start:start + per_row]) for start in range(0, len(words), per_row)]


def columns(table, gap=" "):
    """Rows of words with each column padded to its widest entry."""
    widths = [max(len(row[place]) for row in table if place < len(row)) for place in range(max(map(len, table)))]
    return [gap.join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in table]


def read_at(step):
    return f"{(step + 1) * STEP - BEFORE_EDGE:g}n"


def transient(steps):
    return f"tran 10p {steps * STEP}n 0 10p"


# --------------------------------------------------------------------------
#  Sources
# --------------------------------------------------------------------------

def pwl(walk, bit, per_line):
    """Source text of one input: low at the start, a ramp at each edge where its bit changes."""
    level = {"0": "0", "1": "{vdd}"}
    edges = []
    for step in range(1, len(walk)):
        old, new = walk[step - 1][bit], walk[step][bit]
        if old != new:
            edges.append(f"{step * STEP:g}n {level[old]}  {step * STEP + RAMP:g}n {level[new]}")
    if per_line is None:
        return "pwl(0 0  " + "  ".join(edges) + ")"
    return "pwl(0 0\n" + "\n".join("+ " + row for row in rows(edges, per_line, "  ")) + ")"


# --------------------------------------------------------------------------
#  Levels
# --------------------------------------------------------------------------

def releases(name, walk, function):
    """Levels of a gate at each step whose vector gives 0: name and time."""
    found = []
    for step, vector in enumerate(walk):
        if function(*map(int, vector)):
            continue
        origin = "start" if step == 0 else f"from_{walk[step - 1]}"
        found.append((f"release_{name}_{vector}_{origin}", read_at(step)))
    return found


def holds(cell, walk, prefix="hold", origin=False):
    """Levels of a C-element at each step where its inputs disagree: name, time and share of the held rail.

    A walk that enters a vector more than once in one state names each level by the vector it came from."""
    found, held = [], None
    for step, vector in enumerate(walk):
        if len(set(vector)) == 1:
            held = "high" if vector[0] == "1" else "low"
        else:
            name = f"{prefix}_{vector}_{held}" + (f"_from_{walk[step - 1]}" if origin else "")
            found.append((name, read_at(step), f"{held}_{cell}"))
    return found


def rail_holds(cell, walk, inputs="D0 D1 KI", rails=None):
    """Levels of each rail of a register at each step where its inputs disagree: name, time and share.

    Each level is named by its vector, rail, held level and the vector it came from. A walk that holds a
    rail before it has set it is refused, because its level would be whatever ngspice started from."""
    inputs = inputs.split()
    found = []
    for order, (rail, sources) in enumerate((rails or RAILS).items()):
        places = [inputs.index(pin) for pin in sources.split()]
        held = None
        for step, vector in enumerate(walk):
            bits = {vector[place] for place in places}
            if len(bits) == 1:
                held = "high" if bits == {"1"} else "low"
                continue
            if held is None:
                raise ValueError(f"{cell}: {rail} holds at step {step} ({vector}) before the walk sets it")
            name = f"hold_{cell}_{vector}_{rail.lower()}_{held}_from_{walk[step - 1]}"
            found.append((step, order, name, read_at(step), f"{held}_{rail.lower()}_{cell}"))
    return [entry[2:] for entry in sorted(found)]


# --------------------------------------------------------------------------
#  Register bits
# --------------------------------------------------------------------------

# Pins in order; each rail is a C-element of its inputs
REGISTERS = {"d3lreg":     "D0 D1 KI KO Q0 Q1 VGND VNB VPB VPWR",
             "d3lreg_r0":  "D0 D1 KI KO Q0 Q1 RST VGND VNB VPB VPWR",
             "d3lreg_rd0": "D0 D1 KI KO Q0 Q1 RST VGND VNB VPB VPWR"}
RAILS = {"Q0": "D0 KI", "Q1": "D1 KI"}

# Pins tied to a supply
# RST is held low, where both reset variants run as d3lreg_1.
TIED = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "RST": "0"}


def connect(pins, driven, suffix):
    """Net of each pin: driven inputs as given, supplies and RST tied, every other pin its own net."""
    return [driven.get(pin) or TIED.get(pin) or f"{pin.lower()}_{suffix}" for pin in pins.split()]


# --------------------------------------------------------------------------
#  Control lines
# --------------------------------------------------------------------------

def lets(assignments):
    width = max(len(name) for name, _ in assignments)
    return [f"let {name:<{width}} = {value}" for name, value in assignments]


def share(name):
    return f"share_{name}", f"v(y_{name}) / v(vdd)"


def held_shares(cell):
    return [(f"high_{cell}", f"v(y_{cell}) / v(vdd)"),
            (f"low_{cell}", f"(v(vdd) - v(y_{cell})) / v(vdd)")]


def rail_shares(cell, rails=None):
    """High and low shares of each rail of a register."""
    found = []
    for rail in rails or RAILS:
        net = f"{rail.lower()}_{cell}"
        found += [(f"high_{net}", f"v({net}) / v(vdd)"), (f"low_{net}", f"(v(vdd) - v({net})) / v(vdd)")]
    return found


def release_measures(name, levels):
    width = max(len(level) for level, _ in levels)
    return [f"meas tran {level:<{width}} find share_{name} at={time}" for level, time in levels]


def hold_measures(levels):
    width = max(len(level) for level, _, _ in levels)
    share_width = max(len(share) for _, _, share in levels) + 1
    return [f"meas tran {level:<{width}} find {share:<{share_width}} at={time}" for level, time, share in levels]


def chain(prefix, names, test, result):
    """The let lines that carry the pick through each name in turn, so that a missing one breaks them."""
    lines, carried = [], names[0]
    for index, name in enumerate(names[1:], 1):
        target = result if index == len(names) - 1 else f"{prefix}_{index}"
        lines.append(f"let {target} = {name} {test} {carried} ? {name} : {carried}")
        carried = target
    return lines


def highest(released):
    """Highest release of each gate, then of all of them, printed."""
    lines = ["",
             "* highest release",
             "* Each let reads the one before it, so a level that was never measured",
             "* leaves the figure unset rather than printing a smaller number."]
    for name, levels in released.items():
        lines += chain(f"highest_{name}", [level for level, _ in levels], "gt", f"highest_{name}")
        lines.append("")
    lines += chain("highest_d3l", [f"highest_{name}" for name in released], "gt", "release_worst_frac")
    lines.append('echo "release_worst_frac = $&release_worst_frac"')
    return lines


def least(held):
    """Least hold over every held level, printed."""
    lines = ["", "* least hold"]
    lines += chain("least", [level for level, _, _ in held], "lt", "hold_worst_frac")
    lines.append('echo "hold_worst_frac = $&hold_worst_frac"')
    return lines
