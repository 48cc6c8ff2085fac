"""Reads the kit's own Liberty (its NLDM tables) into single-state arcs: from a cell's output
`function` and its combinational `timing ()` groups, one arc per (output, related input, state of
the other inputs) in which the output follows the input, each with the kit's four 2-D tables, so
that a single-rail characterisation bench can re-simulate the kit's arcs one by one.

Which group gives the tables of a state: a group with a `when` gives the state it names (it must
be one of the function's sensitising states, with the sense the function has there); a group
without `when` gives the pin's only sensitising state unless a `when` group gives it. A group
without `when` when the function has several sensitising states (the kit's non_unate or combined
default group) is skipped; every state must then have its own `when` group. Two departures, both
for the kit's own files: a `when` may leave out side pins if the function's sensitisation fixes
them (sg13g2_a21o_1 A1 `when : "!B1"`: A2 = 1 is implied), i.e. if exactly one sensitising state
fits it; and a pin with no `when` group at all whose default group is unate (the function has
that sense in every state; sg13g2_mux2_1 A0, sensitised with A1 = 0 or 1) gives one arc per
state, each with that group's tables (`when` ""; the kit does not say in which state it measured
them). Only combinational groups count (sequential and three-state groups are left out); the
states of a three-state output are those in which it drives.

The kit's Liberty is the one of the corner (asdlib.corners): delays at 50 %, slews 20-80 %,
slew_derate_from_library 1; index_1 is the input transition (ns), index_2 the load (pF).
Read with asdlib.char.libread; `function` and `when` are read with a small parser of their own
(operators ! ' & * | + ^, juxtaposition as AND, parentheses, constants 0 and 1).
"""
import itertools
import re
from pathlib import Path

from asdlib import kit
from asdlib.char import libread
from asdlib.corners import CORNERS

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES = ("positive_unate", "negative_unate")


class KitLibError(ValueError):
    """The kit's Liberty does not give a cell's arcs as kit_arcs reads them."""


def kit_liberty(corner: str) -> Path:
    """The kit's own Liberty file at `corner` (a name of asdlib.corners.CORNERS)."""
    return kit.stdcell_ref() / "lib" / CORNERS[corner].kit_liberty


# --- Boolean expressions of `function` / `when` ------------------------------------------------
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'&*|+^()]))")


def _tokens(text: str) -> list[str]:
    toks, pos, text = [], 0, text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise KitLibError(f"cannot read {text!r} at {text[pos:]!r}")
        toks.append(m.group(m.lastindex))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return toks


def parse_expr(text: str):
    """A Liberty Boolean expression as a tree: ("var", name), ("const", 0|1), ("not", x),
    ("and"|"xor"|"or", x, y). Liberty precedence: inversion, then ^, then & * (and juxtaposition),
    then | +."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(expected=None):
        nonlocal pos
        t = peek()
        if t is None or (expected is not None and t != expected):
            raise KitLibError(f"cannot read {text!r}: expected {expected or 'more'}, got {t!r}")
        pos += 1
        return t

    def unary():
        t = peek()
        if t == "!":
            take()
            node = ("not", unary())
        elif t == "(":
            take()
            node = disj()
            take(")")
        elif t in ("0", "1"):
            take()
            node = ("const", int(t))
        elif t is not None and (t[0].isalpha() or t[0] == "_"):
            take()
            node = ("var", t)
        else:
            raise KitLibError(f"cannot read {text!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def xor():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def conj():
        node = xor()
        while True:
            t = peek()
            if t in ("&", "*"):
                take()
            elif t is None or t in ("|", "+", "^", ")", "'"):
                break                                # juxtaposition: "A B" is A & B
            node = ("and", node, xor())
        return node

    def disj():
        node = conj()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, conj())
        return node

    if not toks:
        raise KitLibError("empty expression")
    tree = disj()
    if pos != len(toks):
        raise KitLibError(f"cannot read {text!r}: unexpected {toks[pos]!r}")
    return tree


def _names(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_names(x) for x in tree[1:]))


def _eval(tree, env: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        return env[tree[1]]
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - _eval(tree[1], env)
    a, b = _eval(tree[1], env), _eval(tree[2], env)
    return a & b if op == "and" else a ^ b if op == "xor" else a | b


def _states(tree, pins: list[str], pin: str):
    """(side state, sense) for each state of the side pins (binary counting, pins order) in which
    the output follows `pin`."""
    if pin not in pins:
        raise KitLibError(f"{pin} is not one of the pins {pins}")
    unknown = _names(tree) - set(pins)
    if unknown:
        raise KitLibError(f"function names {sorted(unknown)}, not among the pins {pins}")
    side = [p for p in pins if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        state = dict(zip(side, bits))
        lo, hi = _eval(tree, {**state, pin: 0}), _eval(tree, {**state, pin: 1})
        if lo != hi:
            out.append((state, "positive_unate" if hi else "negative_unate"))
    return out


def sensitising_states(function: str, pins: list[str], pin: str) -> list[dict[str, int]]:
    """The assignments of the pins other than `pin` (in `pins` order, binary counting, the first
    pin the most significant) for which the output of `function` depends on `pin`."""
    return [s for s, _ in _states(parse_expr(function), pins, pin)]


def _literals(when: str, side_pins: list[str]) -> dict[str, int]:
    """The pins a `when` conjunction of literals sets (KitLibError: not a conjunction of
    literals, a pin not among `side_pins`, a pin given both values)."""
    state: dict[str, int] = {}

    def walk(node):
        if node[0] == "and":
            walk(node[1])
            walk(node[2])
            return
        value = 1
        while node[0] == "not":
            node, value = node[1], 1 - value
        if node[0] != "var":
            raise KitLibError(f"when {when!r} is not a conjunction of literals")
        name = node[1]
        if name not in side_pins:
            raise KitLibError(f"when {when!r} names {name}, not a side pin {side_pins}")
        if state.get(name, value) != value:
            raise KitLibError(f"when {when!r} gives {name} both values")
        state[name] = value

    walk(parse_expr(when))
    return state


def when_state(when: str, side_pins: list[str]) -> dict[str, int]:
    """A `when` conjunction of literals ("!B", "A1&!A2", "(A1 * !A2)") as the full assignment of
    `side_pins` (in their order). KitLibError: not a conjunction of literals, a pin not among
    `side_pins`, a pin given twice with both values, or a side pin left unassigned."""
    state = _literals(when, side_pins)
    missing = [p for p in side_pins if p not in state]
    if missing:
        raise KitLibError(f"when {when!r} leaves {missing} unassigned")
    return {p: state[p] for p in side_pins}


# --- cells -------------------------------------------------------------------------------------
def _cell(lib: libread.Group, cell: str) -> libread.Group:
    found = lib.find("cell", cell)
    if not found:
        raise KitLibError(f"{cell}: no such cell in the Liberty")
    return found[0]


def _input_pins(c: libread.Group) -> list[str]:
    return [p.args[0] for p in c.find("pin") if p.attrs.get("direction") == "input"]


def pin_capacitances(lib: libread.Group, cell: str) -> dict[str, float]:
    """The `capacitance` (pF) of each input pin of `cell`."""
    caps = {}
    for p in _cell(lib, cell).find("pin"):
        if p.attrs.get("direction") == "input":
            if "capacitance" not in p.attrs:
                raise KitLibError(f"{cell} pin {p.args[0]}: no capacitance")
            caps[p.args[0]] = float(p.attrs["capacitance"])
    return caps


def _tables(t: libread.Group, where: str):
    """(index_1, index_2, {kind: rows}) of a timing group; the four tables share both indices."""
    i1 = i2 = None
    tables = {}
    for kind in TABLES:
        found = t.find(kind)
        if not found:
            raise KitLibError(f"{where}: no {kind} table")
        g = found[0]
        try:
            a = libread.numbers(g.attrs["index_1"][0][0])
            b = libread.numbers(g.attrs["index_2"][0][0])
            rows = [libread.numbers(r) for r in g.attrs["values"][0]]
        except (KeyError, IndexError, ValueError) as e:
            raise KitLibError(f"{where}: {kind} lacks index_1, index_2 or values ({e})") from None
        if i1 is None:
            i1, i2 = a, b
        elif (a, b) != (i1, i2):
            raise KitLibError(f"{where}: {kind} indices differ from {TABLES[0]}'s")
        if len(rows) != len(a) or any(len(r) != len(b) for r in rows):
            raise KitLibError(f"{where}: {kind} is not {len(a)}x{len(b)}")
        tables[kind] = rows
    return i1, i2, tables


def kit_arcs(lib: libread.Group, cell: str) -> list[dict]:
    """Every unate single-state arc of `cell`, ordered by output pin, related pin, side state:
    dicts with cell, pin (related input), out, sense, side ({other input: 0/1}), when ("" if
    none), index_1 (ns), index_2 (pF), tables ({kind: rows} for the four TABLES)."""
    c = _cell(lib, cell)
    inputs = _input_pins(c)
    arcs = []
    for o in c.find("pin"):
        if o.attrs.get("direction") != "output" or "function" not in o.attrs:
            continue
        out = o.args[0]
        try:
            func = parse_expr(o.attrs["function"])
            tri = parse_expr(o.attrs["three_state"]) if "three_state" in o.attrs else None
            if tri is not None and _names(tri) - set(inputs):
                raise KitLibError(f"three_state names {sorted(_names(tri) - set(inputs))}")
        except KitLibError as e:
            raise KitLibError(f"{cell} pin {out}: {e}") from None
        groups = [t for t in o.find("timing")
                  if t.attrs.get("timing_type", "combinational") == "combinational"]
        for pin in inputs:
            mine = [t for t in groups if t.attrs.get("related_pin") == pin]
            if not mine:
                continue
            where = f"{cell} {pin} -> {out}"
            try:
                states = _states(func, inputs, pin)
            except KitLibError as e:
                raise KitLibError(f"{where}: {e}") from None
            if tri is not None:              # only the states in which the output drives
                states = [(s, sense) for s, sense in states
                          if not _eval(tri, {**s, pin: 0}) and not _eval(tri, {**s, pin: 1})]
            keys = [tuple(s.values()) for s, _ in states]
            sense_of = {k: sense for k, (_, sense) in zip(keys, states)}
            chosen = {}                      # state key -> (group, when)
            defaults = []
            for t in mine:
                when = t.attrs.get("when", "")
                if not when:
                    defaults.append(t)
                    continue
                try:
                    given = _literals(when, [p for p in inputs if p != pin])
                except KitLibError as e:
                    raise KitLibError(f"{where}: {e}") from None
                # the kit may leave out a pin the function's sensitisation fixes (a21o A1: "!B1"
                # means A2 = 1 too): the when stands for the one sensitising state it allows
                fits = [k for (s, _), k in zip(states, keys)
                        if all(s[q] == v for q, v in given.items())]
                if not fits:
                    raise KitLibError(f"{where}: when {when!r} is not a sensitising state")
                if len(fits) > 1:
                    raise KitLibError(f"{where}: when {when!r} leaves unassigned pins and fits "
                                      f"{len(fits)} sensitising states")
                k = fits[0]
                if t.attrs.get("timing_sense") != sense_of[k]:
                    raise KitLibError(f"{where}: when {when!r} is {t.attrs.get('timing_sense')}, "
                                      f"the function gives {sense_of[k]}")
                if k in chosen:
                    raise KitLibError(f"{where}: two groups for when {when!r}")
                chosen[k] = (t, when)
            if len(defaults) > 1:
                raise KitLibError(f"{where}: {len(defaults)} groups without when")
            for t in defaults:
                sense = t.attrs.get("timing_sense")
                if len(states) == 1:
                    if sense != states[0][1]:
                        raise KitLibError(f"{where}: is {sense}, the function gives "
                                          f"{states[0][1]}")
                    chosen.setdefault(keys[0], (t, ""))   # a when group for it comes first
                elif not chosen and states and all(s == sense for _, s in states):
                    for k in keys:           # the unate default of a pin without when groups
                        chosen[k] = (t, "")
            missing = [s for (s, _), k in zip(states, keys) if k not in chosen]
            if missing:
                raise KitLibError(f"{where}: no when group for the states {missing}")
            for (state, sense), k in zip(states, keys):
                t, when = chosen[k]
                i1, i2, tables = _tables(t, f"{where} when {when!r}" if when else where)
                arcs.append({"cell": cell, "pin": pin, "out": out, "sense": sense,
                             "side": dict(state), "when": when, "index_1": i1, "index_2": i2,
                             "tables": tables})
    if not arcs:
        raise KitLibError(f"{cell}: no combinational unate arc")
    return arcs
