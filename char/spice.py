# ==========================================================================
#  spice.py : runs ngspice in batch and reads its raw files
# ==========================================================================
import os
import re
import subprocess

import numpy


class SpiceError(RuntimeError):
    pass


# Lines of an ngspice log that void a run, whatever its exit status
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|could not find a valid modelname|"
                   r"Timestep too small|singular matrix|simulation\(s\) aborted|"
                   r"no such vector|unknown subckt|Unable to find definition", re.M)


def run(deck, folder):
    """Run one deck in its own folder, one thread; the log is returned."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_ASCIIRAWFILE="0")
    log_path = os.path.join(folder, os.path.basename(deck) + ".log")
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment,
                                    stdin=subprocess.DEVNULL).returncode
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
    with open(log_path, errors="replace") as log:
        text = log.read()
    fatal = FATAL.search(text)
    if fatal:
        line = text[fatal.start():text.find("\n", fatal.start())].strip()
        raise SpiceError(f"{deck}: ngspice says '{line}' (log {log_path})")
    if status != 0:
        raise SpiceError(f"{deck}: ngspice exit status {status} (log {log_path})")
    if "ngspice-" not in text or "done" not in text.rsplit("ngspice-", 1)[-1]:
        raise SpiceError(f"{deck}: ngspice log ends early (log {log_path})")
    return text


def read_raw(path):
    """Vectors of one binary or ASCII raw file, by lower-case name."""
    if not os.path.exists(path):
        raise SpiceError(f"{path}: no raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if marker < 0:
        raise SpiceError(f"{path}: no Binary: or Values: section, cut short or garbled")
    try:
        head = data[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: garbled header") from None
    fields = {}
    lines = head.splitlines()
    for line in lines:
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header without variable or point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex data, not a transient or operating point")
    try:
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except (ValueError, IndexError):
        raise SpiceError(f"{path}: variable list cut short") from None
    if len(set(names)) != count:
        raise SpiceError(f"{path}: repeated variable names")
    if points < 1:
        raise SpiceError(f"{path}: no points")
    if data[marker:].startswith(b"Binary:\n"):
        body = data[marker + len(b"Binary:\n"):]
        if len(body) != 8 * count * points:
            raise SpiceError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected: cut short or garbled")
        values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[marker + len(b"Values:\n"):].split()
        if len(words) != (count + 1) * points:
            raise SpiceError(f"{path}: {len(words)} words of data, {(count + 1) * points} expected")
        try:
            values = numpy.array([float(word) for index, word in enumerate(words)
                                  if index % (count + 1)]).reshape(points, count)
        except ValueError:
            raise SpiceError(f"{path}: garbled value") from None
    if not numpy.all(numpy.isfinite(values)):
        raise SpiceError(f"{path}: a value is not finite")
    vectors = dict(zip(names, values.T))
    if "time" in vectors and points > 1 and numpy.any(numpy.diff(vectors["time"]) <= 0):
        raise SpiceError(f"{path}: time does not rise")
    return vectors


def vector(vectors, name, path=""):
    key = name.lower()
    if key not in vectors:
        raise SpiceError(f"{path}: no vector {name}")
    return vectors[key]
