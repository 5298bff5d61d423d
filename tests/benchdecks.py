# ==========================================================================
#  benchdecks.py : corners, kit header and figures of the bench tests
# ==========================================================================
import os
import re
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "d3l.limits.toml")


def corner(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    pytest.fail(f"{LIMITS}: no corner {name}")


def header(name, cells):
    """Models, cells, temperature and vdd of a corner, for after a deck's title line."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    models = os.path.join(kit, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(models):
        pytest.fail(f"{models}: no such model library")
    point = corner(name)
    return ([f".lib \"{models}\" {point['process']}"]
            + [f".include \"{cell}\"" for cell in cells]
            + [f".temp {point['temp']}", f".param vdd={point['vdd']}"])


def figures(log):
    """Every 'name = number' line of a log, echoed or measured; a line without a number fails."""
    found = {}
    # ngspice pads a measure's name to 20 characters, so a longer one meets its '=' without a space.
    for name, value in re.findall(r"^(\w+)\s*=\s*(.*?)\s*$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pytest.fail(f"'{name} = {value}' is not a number")
    return found
