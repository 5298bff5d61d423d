# ==========================================================================
#  cell.py : a cell's pins, function, area and netlist for characterisation
# ==========================================================================
import itertools
import os
import re
import subprocess
import tempfile
import tomllib

from . import expr, liberty, state

SUPPLY_LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class CellError(ValueError):
    pass


def expand(path, cell, root):
    path = path.replace("{cell}", cell).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    if "$PDK_ROOT" in path:
        raise CellError(f"{path}: PDK_ROOT is not set")
    return path if os.path.isabs(path) else os.path.join(root, path)


def description_path(cell, root):
    for candidate in (os.path.join(root, "cells", cell, "char.toml"),
                      os.path.join(root, "char", "hd", cell + ".toml")):
        if os.path.exists(candidate):
            return candidate
    raise CellError(f"{cell}: no cells/{cell}/char.toml or char/hd/{cell}.toml")


# --------------------------------------------------------------------------
#  Verilog: ports and truth table
# --------------------------------------------------------------------------

def preprocess(text, defines):
    """Drops the regions that `ifdef, `ifndef, `else and `endif leave out."""
    names = {define.split("=")[0] for define in defines}
    out, stack = [], []
    for piece in re.split(r"(`(?:ifdef|ifndef|elsif)\s+\w+|`else\b|`endif\b)", text):
        directive = re.match(r"`(ifdef|ifndef|elsif)\s+(\w+)|`(else|endif)", piece)
        if not directive:
            if all(active for active, _ in stack):
                out.append(piece)
            continue
        kind = directive.group(1) or directive.group(3)
        if kind in ("ifdef", "ifndef"):
            active = (directive.group(2) in names) == (kind == "ifdef")
            stack.append([active, active])
        elif not stack:
            raise CellError(f"`{kind} without `ifdef")
        elif kind == "elsif":
            active = not stack[-1][1] and directive.group(2) in names
            stack[-1] = [active, stack[-1][1] or active]
        elif kind == "else":
            stack[-1] = [not stack[-1][1], True]
        else:
            stack.pop()
    if stack:
        raise CellError("`ifdef without `endif")
    return "".join(out)


def verilog_ports(text, module, defines=()):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    text = preprocess(text, defines)
    match = re.search(r"\bmodule\s+%s\s*[(#;]" % re.escape(module), text)
    if not match:
        raise CellError(f"no module {module} in its Verilog")
    end = text.find("endmodule", match.end())
    if end < 0:
        raise CellError(f"module {module} has no endmodule")
    words = re.findall(r"`\w+|[A-Za-z_]\w*|\[[^\]]*\]|[;,()]", text[match.end():end])
    ports = {}
    direction = None
    for word in words:
        if word.startswith("`"):
            continue
        if word in ("input", "output", "inout"):
            direction = word
        elif word == ";":
            direction = None
        elif word.startswith("[") and direction:
            raise CellError(f"{module}: bus ports are not handled")
        elif word in ("wire", "reg", "logic", ",", "(", ")"):
            continue
        elif direction and re.match(r"[A-Za-z_]\w*$", word):
            ports.setdefault(word, direction)
    if not ports:
        raise CellError(f"module {module} declares no ports")
    return ports


def simulate(module, sources, defines, inputs, outputs, supplies, folder, steps):
    """Outputs of the Verilog model after each labelled step of a run of input vectors."""
    lines = ["`timescale 1ns / 1ps", "module selda_truth;"]
    lines += [f"    reg {name};" for name in inputs]
    lines += [f"    wire {name};" for name in outputs]
    bindings = [f".{name}({name})" for name in inputs + outputs]
    bindings += [f".{name}(1'b{1 if SUPPLY_LEVELS[name] == 'vdd' else 0})" for name in supplies]
    lines.append(f"    {module} dut ({', '.join(bindings)});")
    lines.append("    initial begin")
    for vector, label in steps:
        levels = "".join(str(vector[name]) for name in inputs)
        lines.append(f"        {{{', '.join(inputs)}}} = {len(inputs)}'b{levels};")
        lines.append("        #10;")
        if label:
            lines.append(f'        $display("step {label} %b", {{{", ".join(outputs)}}});')
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    bench = os.path.join(folder, "truth.v")
    with open(bench, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    binary = os.path.join(folder, "truth.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-s", "selda_truth"]
    command += [f"-D{define}" for define in defines] + [bench] + sources
    try:
        built = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CellError("iverilog is not on PATH") from None
    if built.returncode != 0:
        raise CellError(f"{module}: iverilog failed: {built.stderr.strip()[:400]}")
    try:
        ran = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    except FileNotFoundError:
        raise CellError("vvp is not on PATH") from None
    if ran.returncode != 0:
        raise CellError(f"{module}: vvp failed: {ran.stderr.strip()[:400]}")
    found = {}
    for line in ran.stdout.splitlines():
        match = re.match(r"step (\S+) (\S+)$", line)
        if match:
            if not re.match(r"[01]+$", match.group(2)):
                raise CellError(f"{module}: output {match.group(2)} at step {match.group(1)}")
            found[match.group(1)] = match.group(2)
    wanted = [label for _, label in steps if label]
    if sorted(found) != sorted(wanted):
        raise CellError(f"{module}: {len(found)} steps simulated, {len(wanted)} expected")
    return found


def truth_table(module, sources, defines, inputs, outputs, supplies, folder):
    """Outputs of the Verilog model for every input vector, by simulation."""
    steps = [(values, "v" + "".join(str(values[name]) for name in inputs)) for values in states(inputs)]
    found = simulate(module, sources, defines, inputs, outputs, supplies, folder, steps)
    return {label[1:]: found[label] for _, label in steps}


def check_states(module, sources, defines, inputs, outputs, supplies, folder, table, functions):
    """Next state of the Verilog model from each held node state and each input vector.

    Each held state is set by a walk of single moves to a vector next to the
    one applied, because several inputs that move at once race in the model.
    A vector that sets the nodes whatever they held (a reset) is reached from
    the nearest one that holds the state, a move at a time."""
    starts = state.starts(table, inputs)
    setting = {vector for vector, _ in starts}
    held_states = state.held_states(table, inputs)
    steps, expected = [], {}
    for number, held in enumerate(sorted({nodes for _, nodes in held_states})):
        for values in states(inputs):
            vector = tuple(values[name] for name in inputs)
            near = [(sum(a != b for a, b in zip(vector, other)), other)
                    for other, nodes in held_states if nodes == held]
            distance, beside = min(near)
            if distance > 1 and vector not in setting:
                raise CellError(f"{module}: {state.vector_text(table['nodes'], held)} is held at no vector next to "
                                f"{expr.minterm(inputs, values)}, so its next state there is a race")
            walk = state.walk(table, inputs, starts, (beside, held))
            label = f"s{number}v" + "".join(map(str, vector))
            steps += [(dict(zip(inputs, step)), None) for step in walk[:-1]]
            steps += [(dict(zip(inputs, walk[-1])), label + "h")]
            moving = list(beside)
            for index in [index for index in range(len(inputs)) if beside[index] != vector[index]][:-1]:
                moving[index] = vector[index]
                steps.append((dict(zip(inputs, moving)), None))
            steps.append((values, label))
            expected[label + "h"] = (dict(zip(inputs, walk[-1])), held, held)
            expected[label] = (values, held, state.settle(table, values, held))
    found = simulate(module, sources, defines, inputs, outputs, supplies, folder, steps)
    for label, (values, held, following) in expected.items():
        levels = dict(values, **dict(zip(table["nodes"], following)))
        for output, bit in zip(outputs, found[label]):
            want = expr.value(functions[output], levels)
            if want != int(bit):
                what = "after the walk to" if label.endswith("h") else "from"
                raise CellError(f"{module}: {what} {state.vector_text(table['nodes'], held)} at "
                                f"{expr.minterm(inputs, values)}, {output} = {functions[output]} gives {want}, "
                                f"the Verilog {bit}")


# --------------------------------------------------------------------------
#  LEF and netlist
# --------------------------------------------------------------------------

def lef_area(path, cell):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"\bMACRO\s+%s\b(.*?)\bEND\s+%s\b" % (re.escape(cell), re.escape(cell)), text, re.S)
    if not match:
        raise CellError(f"{path}: no MACRO {cell}")
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise CellError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def netlist_ports(path, cell):
    if not os.path.exists(path):
        raise CellError(f"{path}: no extracted netlist; run make extract")
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(cell), text, re.M | re.I)
    if not match:
        raise CellError(f"{path}: no .subckt {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


# --------------------------------------------------------------------------
#  The cell
# --------------------------------------------------------------------------

def kit_grid(path, cell):
    """The index grid of a kit cell's first delay table, read where the kit lies."""
    group = liberty.read_cell(path, cell)
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            for table in timing.find("cell_rise") + timing.find("cell_fall"):
                first, second, _ = liberty.table(table)
                return {"slews": first, "loads": second}
    raise CellError(f"{path}: {cell} has no delay table")


def load(cell, root, setup, corner):
    """Everything char needs to know of one cell, checked against its views."""
    path = description_path(cell, root)
    with open(path, "rb") as handle:
        try:
            description = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CellError(f"{path}: {error}") from None
    known = {"function", "verilog", "defines", "lef", "netlist", "footprint", "neighbour", "summary", "grid", "statetable",
             "window"}
    unknown = set(description) - known
    if unknown:
        raise CellError(f"{path}: unknown keys {sorted(unknown)}")
    if "function" not in description:
        raise CellError(f"{path}: no [function] table")

    netlist = expand(description.get("netlist", "build/extracted/{cell}.spice"), cell, root)
    ports = netlist_ports(netlist, cell)
    supplies = [port for port in ports if port in SUPPLY_LEVELS]
    signals = [port for port in ports if port not in SUPPLY_LEVELS]

    sources = [expand(source, cell, root) for source in description.get("verilog", ["cells/{cell}/{cell}.v"])]
    for source in sources:
        if not os.path.exists(source):
            raise CellError(f"{source}: no such Verilog")
    with open(sources[-1]) as handle:
        directions = verilog_ports(handle.read(), cell, description.get("defines", []))
    inputs = [port for port in signals if directions.get(port) == "input"]
    outputs = [port for port in signals if directions.get(port) == "output"]
    verilog_signals = {port for port in directions if port not in SUPPLY_LEVELS}
    if set(signals) != verilog_signals or len(inputs) + len(outputs) != len(signals):
        raise CellError(f"{cell}: netlist ports {signals} and Verilog ports {sorted(verilog_signals)} differ")

    functions = description["function"]
    if set(functions) != set(outputs):
        raise CellError(f"{path}: [function] names {sorted(functions)}, the Verilog's outputs are {outputs}")
    statetable = None
    if "statetable" in description:
        try:
            statetable = state.read(description["statetable"], inputs)
            state.check_reach(statetable, inputs)
        except state.StateError as error:
            raise CellError(f"{path}: {error}") from None
    names = inputs + (statetable["nodes"] if statetable else [])
    for output, text in functions.items():
        if not isinstance(text, str):
            raise CellError(f"{path}: {output} must be a Liberty function in a string")
        try:
            unknown_names = expr.names(expr.parse(text)) - set(names)
        except expr.ExprError as error:
            raise CellError(f"{path}: {output}: {error}") from None
        if unknown_names:
            raise CellError(f"{path}: {output} = {text} names {sorted(unknown_names)}, "
                            f"neither an input nor a statetable node")
    supply_ports = [port for port in directions if port in SUPPLY_LEVELS]
    with tempfile.TemporaryDirectory() as folder:
        if statetable:
            check_states(cell, sources, description.get("defines", []), inputs, outputs, supply_ports, folder,
                         statetable, functions)
        else:
            table = truth_table(cell, sources, description.get("defines", []), inputs, outputs, supply_ports, folder)
            for bits, result in table.items():
                values = dict(zip(inputs, (int(bit) for bit in bits)))
                for output, bit in zip(outputs, result):
                    if expr.value(functions[output], values) != int(bit):
                        raise CellError(f"{cell}: {output} = {functions[output]} gives "
                                        f"{1 - int(bit)} at {expr.minterm(inputs, values)}, the Verilog {bit}")

    lef = expand(description.get("lef", "lef/{cell}.lef"), cell, root)
    grid = dict(setup["grid"])
    grid.update(description.get("grid", {}))
    window = dict(setup["window"])
    unknown = set(description.get("window", {})) - {"intrinsic_ps", "drive_kohm", "tail"}
    if unknown:
        raise CellError(f"{path}: unknown window keys {sorted(unknown)}")
    window.update(description.get("window", {}))
    if "liberty" in grid:
        grid.update(kit_grid(expand(grid.pop("liberty").replace("{corner}", corner["name"]), cell, root), cell))
    for axis in grid.pop("midpoints", []):
        if axis not in ("slews", "loads"):
            raise CellError(f"{path}: midpoints on '{axis}', not on slews or loads")
        values = grid[axis]
        grid[axis] = [round(value, 7) for pair in zip(values, values[1:])
                      for value in (pair[0], (pair[0] * pair[1]) ** 0.5)] + [values[-1]]
    return {
        "name": cell,
        "description": path,
        "netlist": netlist,
        "ports": ports,
        "supplies": supplies,
        "inputs": inputs,
        "outputs": outputs,
        "function": functions,
        "statetable": statetable,
        "area": lef_area(lef, cell),
        "footprint": description.get("footprint", cell.rsplit("_", 1)[0]),
        "neighbour": description.get("neighbour", ""),
        "grid": grid,
        "window": window,
    }


def states(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def outputs_at(cell, values, nodes=()):
    """Output levels at input levels values, and for a cell with state, node levels nodes."""
    if cell.get("statetable"):
        values = dict(values, **dict(zip(cell["statetable"]["nodes"], nodes)))
    return {output: expr.value(cell["function"][output], values) for output in cell["outputs"]}
