# ==========================================================================
#  strips.py : device lines of a schematic from its diffusion strips
# ==========================================================================
import re

# Column lengths along the strip, um, as selda::fet draws them
END_COLUMN = 0.04 + 0.17 + 0.05
INNER_COLUMN = 0.05 + 0.17 + 0.05
LENGTH = 0.15
NFET_MIN_W = 0.42

# One strip of a CDL comment: "* strip n 0.36 : VGND B x1 A yb"
COMMENT = re.compile(r"^\*\s*strip\s+([np])\s+([0-9.]+)\s*:\s*(.+?)\s*$", re.M)
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.M | re.I)


class StripError(ValueError):
    pass


def model(kind, width):
    if kind == "p":
        return "sky130_fd_pr__pfet_01v8_hvt"
    if width < NFET_MIN_W - 1e-9:
        return "sky130_fd_pr__special_nfet_01v8"
    return "sky130_fd_pr__nfet_01v8"


def devices(kind, width, nets):
    """Devices of one strip, left to right: dicts of d, g, s, model, w, ad, as, pd, ps.

    nets alternates diffusion and gate, starting and ending on diffusion; the drain is
    the right-hand column."""
    if kind not in ("n", "p"):
        raise StripError(f"strip kind '{kind}' is not n or p")
    if len(nets) < 3 or len(nets) % 2 == 0:
        raise StripError(f"strip '{' '.join(nets)}' does not alternate diffusion and gate")
    columns = nets[0::2]
    gates = nets[1::2]
    area = []
    perimeter = []
    for index in range(len(columns)):
        end = index in (0, len(columns) - 1)
        length = END_COLUMN if end else INNER_COLUMN
        share = 1 if end else 2
        area.append(length * width / share)
        perimeter.append((2 * length + 2 * width) / share)
    found = []
    for index, gate in enumerate(gates):
        found.append({"d": columns[index + 1], "g": gate, "s": columns[index], "model": model(kind, width),
                      "w": width, "ad": area[index + 1], "pd": perimeter[index + 1],
                      "as": area[index], "ps": perimeter[index]})
    return found


def line(name, device, body):
    return (f"{name} {device['d']} {device['g']} {device['s']} {body} {device['model']} "
            f"w={device['w']:g} l={LENGTH:g} ad={device['ad']:.5g} as={device['as']:.5g} "
            f"pd={device['pd']:.5g} ps={device['ps']:.5g}")


def parse(text):
    """Strips named in the comments of a CDL file, as (kind, width, nets)."""
    found = []
    for match in COMMENT.finditer(text):
        try:
            width = float(match.group(2))
        except ValueError:
            raise StripError(f"strip width '{match.group(2)}' is not a number") from None
        found.append((match.group(1), width, match.group(3).split()))
    return found


def lines(text):
    """Device lines for the strip comments of a CDL file, numbered by kind."""
    counts = {"n": 0, "p": 0}
    found = []
    for kind, width, nets in parse(text):
        for device in devices(kind, width, nets):
            found.append(line(f"XM{kind.upper()}{counts[kind]}", device, "VNB" if kind == "n" else "VPB"))
            counts[kind] += 1
    return found


def check(text):
    """Device lines of a CDL file against its strip comments; the first mismatch is raised."""
    strips = parse(text)
    if not strips:
        raise StripError("no strip comments")
    expected = [device for kind, width, nets in strips for device in devices(kind, width, nets)]
    written = DEVICE.findall(text)
    if len(written) != len(expected):
        raise StripError(f"{len(written)} devices written, {len(expected)} in the strips")
    for fields, device in zip(written, expected):
        name, drain, gate, source, _, kind, rest = fields
        values = dict(item.split("=", 1) for item in rest.split())
        if (drain, gate, source, kind) != (device["d"], device["g"], device["s"], device["model"]):
            raise StripError(f"{name}: {drain} {gate} {source} {kind} against the strip's "
                             f"{device['d']} {device['g']} {device['s']} {device['model']}")
        for key in ("w", "ad", "as", "pd", "ps"):
            if key not in values or abs(float(values[key]) - device[key]) > 1e-4:
                raise StripError(f"{name}: {key}={values.get(key)} against the strip's {device[key]:.5g}")
    return len(expected)
