"""Switch-level truth-table check of a transistor netlist against its CellSpec.

Makes, from a parsed netlist (asdlib.netlist.Subckt) and a CellSpec (asdlib.cells): the
resolved output rails for every dual-rail input state, and a list of mismatches.

Model: nmos conducts when its gate is 1, pmos when its gate is 0; a gate at X may or may not
conduct. Each node resolves to '1', '0', 'X' (unknown: reached by a possible but not certain
path to the other supply), 'C' (conflict: certain paths to both supplies) or 'Z' (floating).
Inputs: each logical input in {0, 1, null}; the illegal {1,1} rail state is not applied;
RESET (single rail) 0 and 1 where the cell has it (RESET = 1 expects every output null).
Expected: all inputs valid -> CellSpec.func on the rails ({1,0}=1, {0,1}=0);
all inputs null -> every output null {0,0}; some inputs null -> null or the value the
valid inputs already decide (see expected()).
A converter (CellSpec.convert) is checked at pin level: every legal state's output pin levels
exactly as asdlib.char.dualrail.out_levels gives them (check_pins).
"""
from itertools import product

from asdlib.cells import CellSpec

NULL = "N"


def _on(typ: str, gate: str) -> str:
    """'1' certainly conducts, '0' certainly off, 'X' maybe."""
    if gate not in "01":
        return "X"
    return "1" if (gate == "1") == (typ == "nmos") else "0"


def _reach(start, edges):
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for m in edges.get(n, ()):
            if m not in seen:
                seen.add(m)
                todo.append(m)
    return seen


def evaluate(devices, fixed: dict[str, str], vdd="VDD", vss="VSS", init=None) -> dict[str, str]:
    """Resolve every node of the transistor list given fixed node levels ('0'/'1'); free
    nodes start from `init` (a previous result: the state a latch holds), else unknown."""
    fixed = dict(fixed, **{vdd: "1", vss: "0"})
    nodes = {n for t in devices for n in (t.d, t.g, t.s)} | set(fixed)
    init = init or {}
    val = {n: fixed.get(n, init.get(n, "X")) for n in nodes}
    for _ in range(4 * len(nodes) + 4):
        sure, maybe = {}, {}
        for t in devices:
            c = _on(t.type, val[t.g])
            if c != "0":
                for a, b in ((t.d, t.s), (t.s, t.d)):
                    maybe.setdefault(a, set()).add(b)
                    if c == "1":
                        sure.setdefault(a, set()).add(b)
        new = dict(val)
        for n in nodes:
            if n in fixed:
                continue
            # paths stop at fixed nodes: a driven node is a source, not a wire
            s_edges = {k: (v if k not in fixed or k == n else set()) for k, v in sure.items()}
            m_edges = {k: (v if k not in fixed or k == n else set()) for k, v in maybe.items()}
            s_src = {fixed[k] for k in _reach(n, s_edges) if k in fixed}
            m_src = {fixed[k] for k in _reach(n, m_edges) if k in fixed}
            if len(s_src) == 2:
                new[n] = "C"
            elif len(s_src) == 1:
                new[n] = s_src.pop() if len(m_src) == 1 else "X"
            else:
                new[n] = "Z" if not m_src else "X"
        if new == val:
            return val
        val = new
    return val


def input_states(spec: CellSpec):
    """Every logical input state: each input in {0, 1, NULL}; RESET 0 and 1 where it exists."""
    for r in ((0, 1) if spec.reset else (None,)):
        for vals in product((0, 1, NULL), repeat=len(spec.inputs)):
            st = dict(zip(spec.inputs, vals))
            if r is not None:
                st["RESET"] = r
            yield st


def _rails(v):
    return ("0", "0") if v == NULL else tuple(str(x) for x in CellSpec.rails(v))


def expected(spec: CellSpec, state: dict) -> dict:
    """Allowed logical outputs per output, as a set.

    Valid inputs: exactly func. All inputs null: exactly null (the null wave resets every
    stage). Some inputs null: ASD-CMOS rails are monotone networks derived from each rail's
    BDD, so a rail may evaluate early once the valid inputs decide it (AND2's false rail on
    A = 0); the output is then null or the decided value, never a wrong value, never {1,1}.
    """
    if spec.reset == "null" and state.get("RESET"):
        return {o: {NULL} for o in spec.outputs}          # RESET forces null
    nulls = [i for i in spec.inputs if state[i] == NULL]
    if not nulls:
        return {o: {v} for o, v in zip(spec.outputs, spec.func(*(state[i] for i in spec.inputs)))}
    if len(nulls) == len(spec.inputs):
        return {o: {NULL} for o in spec.outputs}
    outs = {o: set() for o in spec.outputs}
    for bits in product((0, 1), repeat=len(nulls)):
        full = dict(state, **dict(zip(nulls, bits)))
        for o, v in zip(spec.outputs, spec.func(*(full[i] for i in spec.inputs))):
            outs[o].add(v)
    return {o: ({NULL} | vals if len(vals) == 1 else {NULL}) for o, vals in outs.items()}


def decode(t: str, f: str):
    return {("1", "0"): 1, ("0", "1"): 0, ("0", "0"): NULL}.get((t, f), f"bad({t}{f})")


def truth_table(sub, spec: CellSpec):
    """[(state, expected outputs, got outputs, node values)] for every input state."""
    rows = []
    for st in input_states(spec):
        fixed = {}
        for i in spec.inputs:
            fixed[f"{i}_T"], fixed[f"{i}_F"] = _rails(st[i])
        if "RESET" in st:
            fixed["RESET"] = str(st["RESET"])
        val = evaluate(sub.devices, fixed)
        got = {o: decode(val.get(f"{o}_T", "Z"), val.get(f"{o}_F", "Z")) for o in spec.outputs}
        rows.append((st, expected(spec, st), got, val))
    return rows


def hold_sequence(v: int) -> list[tuple[dict, object]]:
    """An RREG's check sequence for valid value v: [(state, expected Y)], each step starting
    from the node values the step before left."""
    n = NULL
    return [({"A": n, "RESET": 1}, n), ({"A": n, "RESET": 0}, n), ({"A": v, "RESET": 0}, v),
            ({"A": n, "RESET": 0}, v),            # holds while A returns to null
            ({"A": n, "RESET": 1}, n), ({"A": v, "RESET": 1}, n),
            ({"A": v, "RESET": 0}, v), ({"A": n, "RESET": 0}, v), ({"A": n, "RESET": 1}, n)]


def check_hold(sub, spec: CellSpec) -> list[str]:
    """Switch-level sequences of a holding cell (RREG); [] = pass."""
    errs = []
    for v in (0, 1):
        val = None
        for k, (st, want) in enumerate(hold_sequence(v)):
            fixed = {"RESET": str(st["RESET"])}
            fixed[f"{spec.inputs[0]}_T"], fixed[f"{spec.inputs[0]}_F"] = _rails(st["A"])
            val = evaluate(sub.devices, fixed, init=val)
            y = spec.outputs[0]
            got = decode(val.get(f"{y}_T", "Z"), val.get(f"{y}_F", "Z"))
            if got != want:
                show = lambda x: "null" if x == NULL else x
                errs.append(f"switch-level hold sequence {v} step {k} (A={show(st['A'])}, "
                            f"RESET={st['RESET']}): expected {y}={show(want)}, got {show(got)}")
    return errs


def check_pins(sub, spec: CellSpec) -> list[str]:
    """Switch-level pin levels of a converter in every legal state; [] = pass."""
    from asdlib.char.dualrail import all_states, out_levels, rail_levels
    errs = []
    for st in all_states(spec):
        val = evaluate(sub.devices, {p: str(v) for p, v in rail_levels(spec, st).items()})
        want = {p: str(v) for p, v in out_levels(spec, st).items()}
        got = {p: val.get(p, "Z") for p in want}
        if got != want:
            show = ",".join(f"{k}={'null' if v is None else v}" for k, v in st.items())
            errs.append(f"switch-level {show}: expected {want}, got {got}")
    return errs


def check(sub, spec: CellSpec) -> list[str]:
    """Mismatches between the netlist's switch-level behaviour and the spec; [] = pass."""
    if spec.convert:
        return check_pins(sub, spec)
    if spec.reset == "hold":
        return check_hold(sub, spec)
    def show(d):
        return ",".join(f"{k}={'null' if v == NULL else v}" for k, v in d.items())
    def allowed(d):
        return ",".join(f"{k} in {{{'|'.join('null' if v == NULL else str(v) for v in sorted(vs, key=str))}}}"
                        for k, vs in d.items())
    return [f"switch-level {show(st)}: expected {allowed(exp)}, got {show(got)}"
            for st, exp, got, _ in truth_table(sub, spec)
            if any(got[o] not in exp[o] for o in spec.outputs)]
