# ==========================================================================
#  deck.py : a study deck with the corner's models and cells
# ==========================================================================
import os
from concurrent.futures import ThreadPoolExecutor


class DigestError(RuntimeError):
    pass


def assemble(deck_text, corner, netlists):
    """The deck with the corner's models, temperature, vdd and the cells after its title."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DigestError("PDK_ROOT is not set")
    models = os.path.join(kit, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    for path in [models] + list(netlists):
        if not os.path.isfile(path):
            raise DigestError(f"{path}: no such file")
    title, _, body = deck_text.partition("\n")
    if not body.strip():
        raise DigestError("the deck has a title and nothing else")
    header = [f".lib \"{models}\" {corner['process']}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    header += [f".include \"{os.path.abspath(path)}\"" for path in netlists]
    return "\n".join([title] + header) + "\n" + body


def each(function, items, jobs, errors):
    """function over items on up to jobs threads: item to its result, or to the error that stopped it."""
    def one(item):
        try:
            return function(item)
        except errors as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(items, pool.map(one, items)))
