# ==========================================================================
#  state.py : statetables, next states and the walks that set them
# ==========================================================================
import collections
import itertools

CURRENT = {"L": 0, "H": 1, "-": None}
NEXT = {"L": 0, "H": 1, "N": None}


class StateError(ValueError):
    pass


# --------------------------------------------------------------------------
#  Reading
# --------------------------------------------------------------------------

def read(entry, inputs):
    """A [statetable] of char.toml: inputs and nodes as Liberty spells them, and its rows."""
    if not isinstance(entry, dict):
        raise StateError("statetable must be a table")
    unknown = set(entry) - {"inputs", "nodes", "table"}
    if unknown:
        raise StateError(f"unknown statetable keys {sorted(unknown)}")
    for key in ("inputs", "nodes", "table"):
        if key not in entry:
            raise StateError(f"statetable has no {key}")
    if not isinstance(entry["inputs"], str) or not isinstance(entry["nodes"], str):
        raise StateError("statetable inputs and nodes are strings of names, as in Liberty")
    names = entry["inputs"].split()
    nodes = entry["nodes"].split()
    if sorted(names) != sorted(inputs) or len(set(names)) != len(names):
        raise StateError(f"statetable inputs {names}, the cell's inputs are {inputs}")
    if not nodes or len(set(nodes)) != len(nodes) or set(nodes) & set(inputs):
        raise StateError(f"statetable nodes {nodes} must be new, distinct names")
    rows = entry["table"]
    if not isinstance(rows, list) or not rows or not all(isinstance(row, str) for row in rows):
        raise StateError("statetable table must be a list of rows")

    parsed, texts = [], []
    for row in rows:
        fields = row.split(":")
        if len(fields) != 3:
            raise StateError(f"row {row!r} is not 'inputs : nodes : next nodes'")
        given, held, following = (field.split() for field in fields)
        if (len(given), len(held), len(following)) != (len(names), len(nodes), len(nodes)):
            raise StateError(f"row {row!r} does not give {len(names)} inputs and {len(nodes)} nodes")
        # Edges (R, F, ~R, ~F) and X need a clocked planner, which char does not have
        for word, allowed in [(word, "LH-") for word in given + held] + [(word, "LHN") for word in following]:
            if len(word) != 1 or word not in allowed:
                raise StateError(f"row {row!r} holds {word!r}; char reads levels {', '.join(allowed)} there")
        parsed.append((tuple(CURRENT[word] for word in given), tuple(CURRENT[word] for word in held),
                       tuple(NEXT[word] for word in following)))
        texts.append(" : ".join(" ".join(field) for field in (given, held, following)))

    table = {"inputs": names, "nodes": nodes, "rows": texts, "parsed": parsed}
    for vector in itertools.product((0, 1), repeat=len(names)):
        for held in itertools.product((0, 1), repeat=len(nodes)):
            next_state(table, dict(zip(names, vector)), held)
    return table


# --------------------------------------------------------------------------
#  Next state
# --------------------------------------------------------------------------

def fits(pattern, values):
    return all(want is None or want == value for want, value in zip(pattern, values))


def next_state(table, values, held):
    """Node levels that the rows give for input levels values and held node levels."""
    vector = tuple(values[name] for name in table["inputs"])
    found = set()
    for given, current, following in table["parsed"]:
        if fits(given, vector) and fits(current, held):
            found.add(tuple(level if level is not None else old for level, old in zip(following, held)))
    if not found:
        raise StateError(f"statetable: no row covers inputs {vector_text(table['inputs'], vector)} "
                         f"with {vector_text(table['nodes'], held)}")
    if len(found) > 1:
        raise StateError(f"statetable: rows disagree at inputs {vector_text(table['inputs'], vector)} "
                         f"with {vector_text(table['nodes'], held)}")
    return found.pop()


def settle(table, values, held):
    """Node levels once the rows stop changing them; a loop that never stops is an error."""
    seen = [held]
    for _ in range(2 ** len(table["nodes"]) + 1):
        following = next_state(table, values, seen[-1])
        if following == seen[-1]:
            return following
        if following in seen:
            break
        seen.append(following)
    raise StateError(f"statetable: nodes never settle at inputs "
                     f"{vector_text(table['inputs'], tuple(values[name] for name in table['inputs']))}")


def vector_text(names, levels):
    return " ".join(f"{name}={level}" for name, level in zip(names, levels))


# --------------------------------------------------------------------------
#  States and walks
# --------------------------------------------------------------------------
# A state is (input vector, node levels), the vector in the cell's input
# order. A walk starts from a vector that sets every node whatever it held,
# so that ngspice's first operating point is the state the walk assumes.

def starts(table, inputs):
    found = []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vector))
        ends = {settle(table, values, held) for held in itertools.product((0, 1), repeat=len(table["nodes"]))}
        if len(ends) == 1:
            found.append((vector, ends.pop()))
    return found


def held_states(table, inputs):
    """Every state that the rows keep, in vector order and then node order."""
    found = []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vector))
        for held in itertools.product((0, 1), repeat=len(table["nodes"])):
            if next_state(table, values, held) == held:
                found.append((vector, held))
    return found


def moves(table, inputs, state):
    """States one input move away, in input order."""
    vector, held = state
    for index in range(len(inputs)):
        moved = vector[:index] + (1 - vector[index],) + vector[index + 1:]
        yield moved, settle(table, dict(zip(inputs, moved)), held)


def walks(table, inputs, sources):
    """Shortest walk of vectors from one of sources to each state reached, breadth first."""
    paths = {}
    queue = collections.deque()
    for source in sources:
        if source not in paths:
            paths[source] = [source[0]]
            queue.append(source)
    while queue:
        state = queue.popleft()
        for following in moves(table, inputs, state):
            if following not in paths:
                paths[following] = paths[state] + [following[0]]
                queue.append(following)
    return paths


def walk(table, inputs, sources, target):
    paths = walks(table, inputs, sources)
    if target not in paths:
        raise StateError(f"no input walk reaches {vector_text(inputs, target[0])} with "
                         f"{vector_text(table['nodes'], target[1])}")
    return paths[target]


def check_reach(table, inputs):
    """Every held state must be reachable from a vector that sets the nodes."""
    sources = starts(table, inputs)
    if not sources:
        raise StateError("no input vector sets the nodes whatever they held, so no walk has a known start")
    reached = walks(table, inputs, sources)
    lost = [state for state in held_states(table, inputs) if state not in reached]
    if lost:
        vector, held = lost[0]
        raise StateError(f"no input walk reaches the held state {vector_text(inputs, vector)} with "
                         f"{vector_text(table['nodes'], held)}")
    return sources
