# ==========================================================================
#  liberty.py : reads and writes the Liberty that char makes
# ==========================================================================
import re


class LibertyError(ValueError):
    pass


# --------------------------------------------------------------------------
#  Reader
# --------------------------------------------------------------------------

class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} groups {kind} {name or ''}, not one")
        return found[0]

    def get(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.args}: no attribute {key}")
        return self.attributes[key]


LEX = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^\'\[\]]+|[(){}:;,]', re.S)


def lex(text):
    out = []
    position = 0
    while position < len(text):
        match = LEX.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        out.append(token)
    return out


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    items = lex(text)
    index = 0

    def expect(token):
        nonlocal index
        if index >= len(items) or items[index] != token:
            found = items[index] if index < len(items) else "end of text"
            raise LibertyError(f"expected {token!r}, found {found!r}")
        index += 1

    def arguments():
        nonlocal index
        expect("(")
        values = []
        while index < len(items) and items[index] != ")":
            if items[index] != ",":
                values.append(unquote(items[index]))
            index += 1
        expect(")")
        return values

    def body(group):
        nonlocal index
        while index < len(items) and items[index] != "}":
            key = items[index]
            index += 1
            if index >= len(items):
                raise LibertyError(f"text cut short after {key!r}")
            if items[index] == ":":
                index += 1
                if index >= len(items):
                    raise LibertyError(f"text cut short after {key}:")
                group.attributes[key] = unquote(items[index])
                index += 1
                if index < len(items) and items[index] == ";":
                    index += 1
            elif items[index] == "(":
                values = arguments()
                if index < len(items) and items[index] == "{":
                    index += 1
                    child = Group(key, values)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    group.attributes.setdefault(key, values if len(values) != 1 else values[0])
                    if key in ("values", "index_1", "index_2", "index_3", "table"):
                        group.attributes[key] = values
                    if index < len(items) and items[index] == ";":
                        index += 1
            else:
                raise LibertyError(f"cannot read {key!r} {items[index]!r}")

    root = Group("root", [])
    body(root)
    if index != len(items):
        raise LibertyError(f"unbalanced '}}' near token {index}")
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyError("no library group")
    return root.groups[0]


def numbers(values):
    out = []
    for row in values if isinstance(values, list) else [values]:
        for item in row.split(","):
            item = item.strip()
            if item:
                try:
                    out.append(float(item))
                except ValueError:
                    raise LibertyError(f"{item!r} is no number") from None
    return out


def table(group):
    """Index lists and a row-major list of rows from a table group."""
    first = numbers(group.get("index_1"))
    second = numbers(group.attributes["index_2"]) if "index_2" in group.attributes else []
    flat = numbers(group.get("values"))
    width = len(second) or len(first)
    if len(flat) != len(first) * (len(second) or 1):
        raise LibertyError(f"{group.kind}: {len(flat)} values for a {len(first)} x {len(second) or 1} table")
    rows = [flat[i:i + width] for i in range(0, len(flat), width)] if second else [flat]
    return first, second, rows


def cell_text(text, name):
    """The text of one cell group, found without parsing the rest."""
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
    if not match:
        raise LibertyError(f"no cell {name}")
    depth = 0
    position = match.end() - 1
    quoted = False
    while position < len(text):
        char = text[position]
        if char == '"':
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
        position += 1
    raise LibertyError(f"cell {name} is cut short")


def read_cell(path, name):
    with open(path) as handle:
        text = handle.read()
    library = parse("library (x) {\n" + cell_text(text, name) + "\n}\n")
    return library.one("cell", name)


# --------------------------------------------------------------------------
#  Writer
# --------------------------------------------------------------------------

def number(value):
    return f"{value:.7g}" if value else "0"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, key, value):
        if isinstance(value, str):
            self.line(f'{key} : "{value}" ;')
        elif isinstance(value, float):
            self.line(f"{key} : {number(value)} ;")
        else:
            self.line(f"{key} : {value} ;")

    def open(self, kind, name=""):
        quoted = f'"{name}"' if name else ""
        self.line(f"{kind} ({quoted}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, first, second, rows):
        self.open(kind, template)
        self.line(f"index_1 ({row(first)}) ;")
        if second:
            self.line(f"index_2 ({row(second)}) ;")
            self.line("values (" + row(rows[0]) + (", \\" if len(rows) > 1 else ") ;"))
            for index, values in enumerate(rows[1:], 1):
                self.line("        " + row(values) + (", \\" if index < len(rows) - 1 else ") ;"))
        else:
            self.line(f"values ({row(rows[0])}) ;")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def header(writer, name, corner, setup, generator, sizes=None):
    slews, loads = setup["slews"], setup["loads"]
    writer.lines.insert(0, f"/* generated by {generator}; do not edit */")
    writer.open("library", name)
    writer.line('technology ("cmos") ;')
    for key, value in [
            ("delay_model", "table_lookup"),
            ("time_unit", "1ns"),
            ("voltage_unit", "1V"),
            ("current_unit", "1mA"),
            ("leakage_power_unit", "1nW"),
            ("pulling_resistance_unit", "1kohm")]:
        writer.attribute(key, value)
    writer.line('capacitive_load_unit (1, "pf") ;')
    vdd = float(corner["vdd"])
    for key, value in [
            ("nom_process", 1.0),
            ("nom_voltage", vdd),
            ("nom_temperature", float(corner["temp"])),
            ("input_threshold_pct_rise", 50.0),
            ("input_threshold_pct_fall", 50.0),
            ("output_threshold_pct_rise", 50.0),
            ("output_threshold_pct_fall", 50.0),
            ("slew_lower_threshold_pct_rise", setup["slew_low"] * 100.0),
            ("slew_lower_threshold_pct_fall", setup["slew_low"] * 100.0),
            ("slew_upper_threshold_pct_rise", setup["slew_high"] * 100.0),
            ("slew_upper_threshold_pct_fall", setup["slew_high"] * 100.0),
            ("slew_derate_from_library", 1.0),
            ("default_max_transition", float(slews[-1])),
            ("default_cell_leakage_power", 0.0),
            ("default_input_pin_cap", 0.0),
            ("default_output_pin_cap", 0.0),
            ("default_inout_pin_cap", 0.0),
            ("default_fanout_load", 1.0)]:
        writer.attribute(key, value)
    writer.attribute("in_place_swap_mode", "match_footprint")
    writer.attribute("default_operating_conditions", corner["name"])
    writer.open("operating_conditions", corner["name"])
    writer.attribute("process", 1.0)
    writer.attribute("voltage", vdd)
    writer.attribute("temperature", float(corner["temp"]))
    writer.attribute("tree_type", "balanced_tree")
    writer.close()
    for supply, level in [("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)]:
        writer.line(f'voltage_map ({supply}, {number(level)}) ;')
    for slew_count, load_count in sorted(sizes or {(len(slews), len(loads))}):
        templates(writer, slew_count, load_count)


def templates(writer, slew_count, load_count):
    size = f"{slew_count}x{load_count}"
    for kind, name, variable in [("lu_table_template", f"delay_{size}", "input_net_transition"),
                                 ("power_lut_template", f"energy_{size}", "input_transition_time")]:
        writer.open(kind, name)
        writer.attribute("variable_1", variable)
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f"index_1 ({row(range(1, slew_count + 1))}) ;")
        writer.line(f"index_2 ({row(range(1, load_count + 1))}) ;")
        writer.close()
    writer.open("power_lut_template", f"energy_{slew_count}")
    writer.attribute("variable_1", "input_transition_time")
    writer.line(f"index_1 ({row(range(1, slew_count + 1))}) ;")
    writer.close()


SUPPLIES = [("VGND", "primary_ground", None), ("VNB", "pwell", "device_layer"),
            ("VPB", "nwell", "device_layer"), ("VPWR", "primary_power", None)]


def cell_group(writer, cell):
    """cell: a dict as char.characterise returns it."""
    slews, loads = cell["slews"], cell["loads"]
    size = f"{len(slews)}x{len(loads)}"
    writer.open("cell", cell["name"])
    writer.attribute("area", float(cell["area"]))
    writer.attribute("cell_footprint", cell["footprint"])
    writer.attribute("cell_leakage_power", float(cell["leakage_mean"]))
    for state, power in cell["leakage"]:
        writer.open("leakage_power")
        writer.attribute("when", state)
        writer.attribute("value", float(power))
        writer.close()
    for name, kind, layer in SUPPLIES:
        if name in cell["supplies"]:
            writer.open("pg_pin", name)
            writer.attribute("pg_type", kind)
            writer.attribute("voltage_name", name)
            if layer:
                writer.attribute("physical_connection", layer)
            writer.close()
    if cell.get("statetable"):
        table = cell["statetable"]
        writer.line(f'statetable ("{" ".join(table["inputs"])}", "{" ".join(table["nodes"])}") {{')
        writer.depth += 1
        rows = table["rows"]
        writer.line('table : "' + rows[0] + (", \\" if len(rows) > 1 else '" ;'))
        for index, text in enumerate(rows[1:], 1):
            writer.line("        " + text + (", \\" if index < len(rows) - 1 else '" ;'))
        writer.close()
    for pin in cell["inputs"]:
        writer.open("pin", pin["name"])
        writer.attribute("direction", "input")
        writer.attribute("related_power_pin", "VPWR")
        writer.attribute("related_ground_pin", "VGND")
        writer.attribute("capacitance", float(pin["capacitance"]))
        writer.attribute("rise_capacitance", float(pin["rise_capacitance"]))
        writer.attribute("fall_capacitance", float(pin["fall_capacitance"]))
        writer.attribute("max_transition", float(slews[-1]))
        if pin.get("rise_power"):
            writer.open("internal_power")
            writer.table("rise_power", f"energy_{len(slews)}", slews, [], [pin["rise_power"]])
            writer.table("fall_power", f"energy_{len(slews)}", slews, [], [pin["fall_power"]])
            writer.close()
        writer.close()
    for pin in cell["outputs"]:
        writer.open("pin", pin["name"])
        writer.attribute("direction", "output")
        if pin.get("function"):
            writer.attribute("function", pin["function"])
        if pin.get("internal_node"):
            writer.attribute("internal_node", pin["internal_node"])
        writer.attribute("related_power_pin", "VPWR")
        writer.attribute("related_ground_pin", "VGND")
        writer.attribute("max_capacitance", float(loads[-1]))
        for arc in pin["arcs"]:
            writer.open("internal_power")
            writer.attribute("related_pin", arc["pin"])
            if arc.get("when"):
                writer.attribute("when", arc["when"])
            for kind in ("rise_power", "fall_power"):
                if kind in arc:
                    writer.table(kind, f"energy_{size}", slews, loads, arc[kind])
            writer.close()
        for arc in pin["arcs"]:
            writer.open("timing")
            writer.attribute("related_pin", arc["pin"])
            writer.attribute("timing_sense", arc["sense"])
            writer.attribute("timing_type", "combinational")
            if arc.get("when"):
                writer.attribute("when", arc["when"])
                writer.attribute("sdf_cond", arc["when"])
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in arc:
                    writer.table(kind, f"delay_{size}", slews, loads, arc[kind])
            writer.close()
        writer.close()
    writer.close()


def library(name, corner, setup, cells, generator):
    writer = Writer()
    header(writer, name, corner, setup, generator)
    for cell in cells:
        cell_group(writer, cell)
    writer.close()
    return writer.text()


def merge(name, corner, setup, paths, generator):
    """One library from per-cell files, each cell group taken as written."""
    groups, sizes = [], set()
    for path in paths:
        with open(path) as handle:
            source = handle.read()
        library_group = parse(source)
        if len(library_group.find("cell")) != 1:
            raise LibertyError(f"{path}: {len(library_group.find('cell'))} cells, not one")
        voltage = float(library_group.get("nom_voltage"))
        if abs(voltage - float(corner["vdd"])) > 1e-9:
            raise LibertyError(f"{path}: made at {voltage} V, not at {corner['name']}")
        cell_name = library_group.find("cell")[0].args[0]
        groups.append(cell_text(source, cell_name))
        for template in library_group.find("lu_table_template"):
            size = re.fullmatch(r"delay_(\d+)x(\d+)", template.args[0])
            if size:
                sizes.add((int(size.group(1)), int(size.group(2))))
    writer = Writer()
    header(writer, name, corner, setup, generator, sizes)
    text = writer.text()
    body = "".join("    " + group + "\n" for group in groups)
    return text + body + "}\n"
