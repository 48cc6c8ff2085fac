"""Dual-rail semantics of a CellSpec: input states (0, 1, null), the output each state forces,
the monotone rail functions and the sensitised timing arcs.

An output rail is high when the valid inputs alone force its value whatever the null inputs
become (early evaluation, as the monotone rail networks do); null inputs leave it low.
A cell with RESET (CellSpec.reset == "null", the R cell): a state may carry RESET (0 or 1,
default 0); RESET = 1 forces every output null. Its timing arcs add RESET -> each output
rail, negative unate (RESET rising clears the rail, falling lets it evaluate again).
A holding cell (reset == "hold", the RREG) forces the same outputs from its reset state and,
with RESET = 0, keeps its valid output while its input returns to null. For timing it is the
stage it is while evaluating (no latch: plain STA times paths through it): its input arcs only
evaluate (combinational_rise, rise only: the output holds when the input returns to null); its
RESET arcs are negative unate with both edges, as the R cell's (combinational: RESET rising
clears the rail, cell_fall; RESET falling with the input still valid re-evaluates it, cell_rise).
A dynamic (ASDDL) cell's rail is high only while its precharge pair input
(asdlib.networks.pair_input) is valid: with that input null the rail is null whatever the
others decide. Its arcs from the pair input evaluate and null the rail (combinational); its
arcs from the other inputs only evaluate it (combinational_rise: when such an input returns to
null the dynamic node keeps its charge and the rail holds until the pair input goes null).
A cell of stages in series (the full-adder sums) is each stage in turn; an ASDDL rail paired
on an inner stage's output (asdd_fasum_1's Y_T on W) is nulled by the inputs that null that
output (asdlib.networks.null_inputs: A and B), its arcs from them combinational.
A clocked DCVS-domino cell (style "dcvs"): a state may carry CLK (default 1, evaluate);
CLK = 0 precharges every rail null. Its input arcs only evaluate (combinational_rise: with CLK
high a rail holds when its inputs return to null); its CLK arcs (kind "clock") evaluate on
CLK rising and null on CLK falling (Liberty: a rising_edge and a falling_edge group).
"""
from itertools import combinations, product

from asdlib.cells import CellSpec
from asdlib.networks import null_inputs, pair_input, stage_specs

NULL = None


def forced(spec: CellSpec, state: dict) -> dict[str, tuple[int, int]]:
    """{output: (T, F) rail levels} for an input state {input: 0 | 1 | None[, RESET: 0 | 1]}.
    A cell of stages in series: each stage in turn on the values its inputs have (an inner
    stage's output null where both its rails are low)."""
    if spec.stages:
        vals = dict(state)
        for st in stage_specs(spec):
            (t, f), = forced(st, {n: vals[n] for n in st.inputs}).values()
            vals[st.outputs[0]] = NULL if t == f == 0 else t
        return {y: spec.rails(vals[y]) if vals[y] is not NULL else (0, 0) for y in spec.outputs}
    if spec.reset and state.get("RESET"):
        return {y: (0,) if y in spec.single else (0, 0) for y in spec.outputs}
    if spec.style == "dcvs" and not state.get("CLK", 1):
        return {y: (0, 0) for y in spec.outputs}           # precharge
    free = [n for n in spec.inputs if state[n] is NULL]
    vals = []
    for bits in product((0, 1), repeat=len(free)):
        full = dict(state, **dict(zip(free, bits)))
        vals.append(spec.func(*(full[n] for n in spec.inputs)))
    out = {}
    for i, y in enumerate(spec.outputs):
        seen = {v[i] for v in vals}
        if y in spec.single:              # a single-rail output: its value once all are valid
            out[y] = (vals[0][i] if not free else 0,)
        else:
            out[y] = spec.rails(seen.pop()) if len(seen) == 1 else (0, 0)
        if spec.style == "asdd":          # a rail whose pair input is null is precharged: null
            out[y] = tuple(0 if state[pair_input(spec, f"{y}_{r}")] is NULL else lv
                           for r, lv in zip("TF", out[y]))
    return out


def settled(spec: CellSpec, state: dict, before: dict | None = None) -> dict[str, tuple[int, int]]:
    """{stage output: (T, F) rail levels} of an ASDDL cell (every stage of a cell of stages,
    else the cell as its one stage) once `state` settles after the rails `before` (settled()
    of the previous state; None: every node precharged): a rail is low while its pair input
    is null, high where the stage's valid inputs decide it, and otherwise keeps its level
    (the dynamic node holds its charge). An inner stage's output counts as null for the
    stages it drives while both its rails are low."""
    before = before or {}
    vals, rails = dict(state), {}
    for st in (stage_specs(spec) if spec.stages else [spec]):
        y = st.outputs[0]
        f = forced(st, {n: vals[n] for n in st.inputs})[y]
        old = before.get(y, (0, 0))
        rails[y] = tuple(0 if vals[pair_input(st, f"{y}_{r}")] is NULL else f[k] or old[k]
                         for k, r in enumerate("TF"))
        vals[y] = NULL if rails[y] == (0, 0) else rails[y][0]
    return rails


def null_sides(spec: CellSpec, arc: dict) -> list[dict]:
    """The side states of an ASDDL arc in which its input's return to null nulls its output
    rail (from the evaluated state, the other inputs held): every side where the input is the
    rail's pair input, none where it is not; in a cell of stages, where the rail is paired on
    an inner stage's output, the sides where that output goes null with the input."""
    n = pin_key(spec, arc["pin"])
    v = 1 if arc["pin"].endswith("_T") else 0
    y, r = arc["out"].rsplit("_", 1)
    return [side for side in arc["sides"]
            if not settled(spec, dict(side, **{n: NULL}),
                           settled(spec, dict(side, **{n: v})))[y]["TF".index(r)]]


def out_levels(spec: CellSpec, state: dict) -> dict[str, int]:
    """Output pin levels of a state: {Y_T: 1, Y_F: 0, ...} (a single-rail output: {V: 1})."""
    f = forced(spec, state)
    return {p: f[y][k] for y in spec.outputs for k, p in enumerate(spec.pins_of(y))}


def all_states(spec: CellSpec):
    """Every legal input state: each input 0, 1 or null (and RESET 0 or 1 where it exists)."""
    resets = (0, 1) if spec.reset else (None,)
    clks = (1, 0) if spec.style == "dcvs" else (None,)
    for r in resets:
        for c in clks:
            for vals in product(*[(0, 1) if n in spec.single else (0, 1, NULL)
                                  for n in spec.inputs]):
                st = dict(zip(spec.inputs, vals))
                if r is not None:
                    st["RESET"] = r
                if c is not None:
                    st["CLK"] = c
                yield st


def rail_levels(spec: CellSpec, state: dict) -> dict[str, int]:
    """Input pin levels of a state: {A_T: 1, A_F: 0, ...}."""
    lv = {}
    for n in spec.inputs:
        if n in spec.single:              # a single-rail input: its level (never null)
            lv[n] = int(bool(state[n]))
            continue
        t, f = (0, 0) if state[n] is NULL else spec.rails(state[n])
        lv[f"{n}_T"], lv[f"{n}_F"] = t, f
    if spec.reset:
        lv["RESET"] = int(bool(state.get("RESET", 0)))
    if spec.style == "dcvs":
        lv["CLK"] = int(bool(state.get("CLK", 1)))
    return lv


def rail_function(spec: CellSpec, pin: str) -> list[tuple[str, ...]]:
    """Minimal sets of input rails whose being high forces output rail `pin` high
    (a positive sum of products of the rails)."""
    y, r = pin.rsplit("_", 1)
    k = "TF".index(r)
    terms = []
    rails = [f"{n}_{s}" for n in spec.inputs for s in "TF"]
    for size in range(1, len(spec.inputs) + 1):
        for combo in combinations(rails, size):
            names = [c.rsplit("_", 1)[0] for c in combo]
            if len(set(names)) != len(names):
                continue          # both rails of one input: illegal
            if any(set(t) <= set(combo) for t in terms):
                continue
            state = {n: NULL for n in spec.inputs}
            for c in combo:
                n, s = c.rsplit("_", 1)
                state[n] = 1 if s == "T" else 0
            if forced(spec, state)[y][k]:
                terms.append(combo)
    return terms


def raising_states(spec: CellSpec, pin: str) -> list[dict]:
    """Input states (each input 0, 1 or null; RESET low, CLK high) that force output rail
    `pin` high: the sensitising states of a RESET or CLK arc. Valid vectors first."""
    y, r = pin.rsplit("_", 1)
    k = "TF".index(r)
    states = [dict(zip(spec.inputs, v)) for v in
              sorted(product((0, 1, NULL), repeat=len(spec.inputs)),
                     key=lambda v: sum(x is NULL for x in v))]
    return [st for st in states if forced(spec, st)[y][k]]


def arcs(spec: CellSpec) -> list[dict]:
    """Sensitised arcs: input rail rising forces output rail rising (evaluation) and its
    falling returns the output to null. Each arc: out, pin, side (other inputs' values)."""
    if spec.convert:
        return pin_arcs(spec)
    found = []
    for y in spec.outputs:
        for r in "TF":
            for n in spec.inputs:
                for s in "TF":
                    others = [m for m in spec.inputs if m != n]
                    sides = []
                    # valid side states first (the first is the arc's `side`), then the
                    # states with some side inputs still (or already) null
                    for side_vals in sorted(product((1, 0, NULL), repeat=len(others)),
                                            key=lambda v: sum(x is NULL for x in v)):
                        side = dict(zip(others, side_vals))
                        null_state = dict(side, **{n: NULL})
                        on_state = dict(side, **{n: 1 if s == "T" else 0})
                        if forced(spec, null_state)[y] == (0, 0) and \
                                forced(spec, on_state)[y]["TF".index(r)]:
                            sides.append(side)
                    if sides:
                        found.append(dict(out=f"{y}_{r}", pin=f"{n}_{s}", side=sides[0],
                                          sides=sides))
    if spec.reset == "hold":          # an RREG: its input evaluates it, and it holds at null
        found = [dict(a, kind="combinational_rise") for a in found]
    if spec.style == "asdd":          # only the pair input's rails null a dynamic rail (in a
        # cell of stages, the inputs that null the pair input where an inner stage makes it,
        # in the sides where it does: null_sides, the sides whose null edge is measured)
        found = [a if a["pin"].rsplit("_", 1)[0] in null_inputs(spec, a["out"])
                 else dict(a, kind="combinational_rise") for a in found]
        for a in found:
            if a.get("kind", "combinational") == "combinational":
                ns = null_sides(spec, a)
                if not ns:
                    raise ValueError(f"{spec.name} {a['pin']} -> {a['out']}: no side state in "
                                     "which the input's return to null nulls the rail")
                if ns != a["sides"]:
                    a["null_sides"] = ns
    if spec.style == "dcvs":          # only CLK nulls a domino rail
        found = [dict(a, kind="combinational_rise") for a in found]
        for y in spec.outputs:
            for r in "TF":
                sides = raising_states(spec, f"{y}_{r}")
                found.append(dict(out=f"{y}_{r}", pin="CLK", side=sides[0], sides=sides,
                                  kind="clock"))
    if spec.reset:
        for y in spec.outputs:
            for r in "TF":
                sides = raising_states(spec, f"{y}_{r}")
                found.append(dict(out=f"{y}_{r}", pin="RESET", side=sides[0], sides=sides,
                                  sense="negative_unate",
                                  kind="combinational"))   # RREG too: clears, re-evaluates
    return found


def pin_key(spec: CellSpec, pin: str) -> str:
    """The state key of an input pin: A for A_T / A_F, the pin itself if single-rail, RESET
    or CLK."""
    return _pin_of(spec, pin)[0]


def _pin_of(spec: CellSpec, pin: str) -> tuple[str, int | None]:
    """(state key, level that raises the pin) of an input pin: (A, 1) for A_T, (A, 0) for
    A_F, (A, 1) for a single-rail A, (RESET, 1)."""
    if pin in spec.single or pin in spec.extra_inputs:
        return pin, 1
    n, r = pin.rsplit("_", 1)
    return n, 1 if r == "T" else 0


def _pin_table(spec: CellSpec) -> list[tuple[dict, dict, dict]]:
    """[(state, input pin levels, output pin levels)] over every legal state."""
    return [(st, rail_levels(spec, st), out_levels(spec, st)) for st in all_states(spec)]


def pin_arcs(spec: CellSpec) -> list[dict]:
    """Arcs found at pin level (converters): input pin p -> output pin q wherever raising p
    alone (the other pins held at a legal state) moves q; rising q: positive unate, falling:
    negative. The side is the first such state in all_states order, p's input left out."""
    table = _pin_table(spec)
    found = []
    for q in spec.output_pins:
        for p in spec.input_pins:
            key, _ = _pin_of(spec, p)
            arc = None
            for st, lv, out in table:
                if lv[p]:
                    continue
                up = next((o for s2, l2, o in table
                           if l2[p] and all(l2[x] == lv[x] for x in lv if x != p)), None)
                if up is None or up[q] == out[q]:
                    continue
                side = {k: v for k, v in st.items() if k != key}
                if arc is None:
                    arc = dict(out=q, pin=p, side=side, sides=[])
                    if not up[q]:
                        arc["sense"] = "negative_unate"
                if bool(up[q]) == (arc.get("sense") != "negative_unate") \
                        and side not in arc["sides"]:
                    arc["sides"].append(side)     # every state moving q the same way
            if arc:
                found.append(arc)
    return found


def pin_function(spec: CellSpec, pin: str) -> str:
    """Liberty function of a converter's output pin: a sum of products over its input pins,
    each pin in the polarity the output is unate in (a positive pin appears as itself, a
    negative one complemented), from the minimal sets of pins at their active level that
    force the output high over every legal state."""
    table = _pin_table(spec)
    pins = spec.input_pins
    neg = {a["pin"] for a in pin_arcs(spec) if a["out"] == pin and a.get("sense") == "negative_unate"}
    active = lambda lv, p: lv[p] if p not in neg else 1 - lv[p]
    highs = [frozenset(p for p in pins if active(lv, p)) for _, lv, out in table if out[pin]]
    terms = sorted({h for h in highs if not any(o < h for o in highs)},
                   key=lambda t: [pins.index(p) for p in sorted(t, key=pins.index)])
    for _, lv, out in table:           # the terms must reproduce the output exactly
        on = any(all(active(lv, p) for p in t) for t in terms)
        if on != bool(out[pin]):
            raise ValueError(f"{spec.name} {pin}: not unate in its pins: no product form")
    lit = lambda p: p if p not in neg else f"!{p}"
    return " | ".join("(" + " & ".join(lit(p) for p in sorted(t, key=pins.index)) + ")" for t in terms)


def output_function(spec: CellSpec, pin: str) -> str:
    """Liberty function of an output rail: its rail function, and !RESET where RESET clears."""
    if spec.convert:
        return pin_function(spec, pin)
    f = " | ".join("(" + " & ".join(t) + ")" for t in rail_function(spec, pin))
    if spec.style == "dcvs":
        return f"({f}) & CLK"
    # an RREG (reset "hold") is written as its evaluation-phase function, as the R cell: the
    # hold while its input is null is no Liberty function (its Verilog model has it)
    return f"({f}) & !RESET" if spec.reset else f
