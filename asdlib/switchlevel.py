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

ASDDL cells (style "asdd") have dynamic nodes: with the pair input valid and the network off,
X floats and keeps its charge. evaluate(..., keep=True) models that as MOSSIM does: a node
with no possible path to a supply keeps the value the previous step left (`init`); nodes
joined by conducting devices share charge, the larger nodes (those that gate a device or are
ports) deciding the value, disagreeing larger nodes giving X. That the smaller internal
nodes cannot flip X is a capacitance claim the functional check measures (the charge-sharing
glitch limit). check_dynamic runs every ordered pair of valid vectors through null -> u ->
null -> v -> null, inputs arriving and leaving one at a time in every order; for a clocked
DCVS-domino cell (style "dcvs") with CLK low (precharge) around each evaluation; for a dynamic
cell with RESET (an ASDDL R cell) with RESET low, and again with a one-step RESET pulse before
each step (outputs null during it). A dynamic RREG (style "asdd", reset "hold") runs the hold
sequences with its floating nodes keeping their charge.
"""
from itertools import permutations, product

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


def _stored(group, init, large) -> str:
    """The charge a floating group of nodes holds: its large nodes' common stored value."""
    big = [init.get(k, "X") for k in group if k in large] or [init.get(k, "X") for k in group]
    return big[0] if big and all(v == big[0] for v in big) and big[0] in "01" else "X"


def evaluate(devices, fixed: dict[str, str], vdd="VDD", vss="VSS", init=None,
             keep=False) -> dict[str, str]:
    """Resolve every node of the transistor list given fixed node levels ('0'/'1'); free
    nodes start from `init` (a previous result: the state a latch holds), else unknown.
    keep: a floating node keeps its stored charge (dynamic nodes; see the module text)."""
    fixed = dict(fixed, **{vdd: "1", vss: "0"})
    nodes = {n for t in devices for n in (t.d, t.g, t.s)} | set(fixed)
    init = init or {}
    large = {t.g for t in devices} | set(fixed)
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
            elif keep and not m_src:
                a, b = _stored(_reach(n, s_edges), init, large), _stored(_reach(n, m_edges), init, large)
                new[n] = a if a == b else "X"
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
            val = evaluate(sub.devices, fixed, init=val, keep=spec.style == "asdd")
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


def _show(v):
    return "null" if v == NULL else v


def dynamic_sequences(spec: CellSpec):
    """[(name, [(state, allowed outputs)])]: for every ordered pair (u, v) of valid vectors
    and every arrival / departure order of the inputs: null, u arriving one input at a time,
    leaving one at a time, then v likewise. While inputs arrive, each output is null or the
    value the valid inputs decide (expected()); while they leave, the value held or null;
    all null: null. A clocked (DCVS-domino) cell has CLK in every state: each vector is
    evaluated with CLK high, the inputs arriving either after CLK rose or while it is still
    low (precharge: null) and CLK rising after them; CLK falling gives null."""
    vecs = [ins for ins, _ in spec.valid_vectors()]
    null = {i: NULL for i in spec.inputs}
    nothing = {o: {NULL} for o in spec.outputs}
    clocked = "CLK" in spec.extra_inputs
    out = []
    for u, v in product(vecs, repeat=2):
        for up, down in product(permutations(spec.inputs), repeat=2):
            for clk_first in ((True, False) if clocked else (None,)):
                steps = [(dict(null, **({"CLK": 0} if clocked else {})), nothing)]
                for vec in (u, v):
                    st = dict(null, **({"CLK": 1 if clk_first else 0} if clocked else {}))
                    if clocked:
                        steps.append((dict(st), nothing))
                    for i in up:
                        st[i] = vec[i]
                        steps.append((dict(st), expected(spec, st) if st.get("CLK", 1) else nothing))
                    if clocked and not clk_first:
                        st["CLK"] = 1
                        steps.append((dict(st), expected(spec, st)))
                    done = expected(spec, st)
                    for i in down:
                        st[i] = NULL
                        left = any(st[j] != NULL for j in spec.inputs)
                        steps.append((dict(st), {o: done[o] | {NULL} if left or clocked else {NULL}
                                                 for o in spec.outputs}))
                    if clocked:
                        st["CLK"] = 0
                        steps.append((dict(st), nothing))
                name = (f"u={','.join(str(u[i]) for i in spec.inputs)} v={','.join(str(v[i]) for i in spec.inputs)} "
                        f"arrive {''.join(up)} leave {''.join(down)}"
                        + ("" if clk_first is None else " CLK " + ("first" if clk_first else "last")))
                out.append((name, steps))
    if spec.reset == "null":
        out = reset_pulses(spec, out)
    return out


def reset_pulses(spec: CellSpec, seqs):
    """A dynamic cell with RESET (an ASDDL R cell): every state of every sequence with RESET
    low, and for every step k a variant where RESET is high for one step just before step k,
    in step k's input state (every output null, whatever the inputs hold), then falls."""
    nothing = {o: {NULL} for o in spec.outputs}
    out = []
    for name, steps in seqs:
        low = [(dict(st, RESET=0), allowed) for st, allowed in steps]
        out.append((name, low))
        for k, (st, _) in enumerate(low):
            out.append((f"{name} RESET before step {k}",
                        low[:k] + [(dict(st, RESET=1), nothing)] + low[k:]))
    return out


def check_dynamic(sub, spec: CellSpec) -> list[str]:
    """Switch-level sequences of a cell with dynamic nodes (ASDDL); [] = pass."""
    errs = []
    for name, steps in dynamic_sequences(spec):
        val = None
        for k, (st, allowed) in enumerate(steps):
            fixed = {p: str(st[p]) for p in ("CLK", "RESET") if p in st}
            for i in spec.inputs:
                fixed[f"{i}_T"], fixed[f"{i}_F"] = _rails(st[i])
            val = evaluate(sub.devices, fixed, init=val, keep=True)
            for o in spec.outputs:
                got = decode(val.get(f"{o}_T", "Z"), val.get(f"{o}_F", "Z"))
                if got not in allowed[o]:
                    ins = ",".join(f"{i}={_show(st[i])}" for i in st)
                    errs.append(f"switch-level sequence {name} step {k} ({ins}): expected {o} in "
                                f"{{{'|'.join(str(_show(x)) for x in sorted(allowed[o], key=str))}}}, got {_show(got)}")
    return errs


def check(sub, spec: CellSpec) -> list[str]:
    """Mismatches between the netlist's switch-level behaviour and the spec; [] = pass."""
    if spec.convert:
        return check_pins(sub, spec)
    if spec.reset == "hold":
        return check_hold(sub, spec)
    if spec.style in ("asdd", "dcvs"):
        return check_dynamic(sub, spec)
    def show(d):
        return ",".join(f"{k}={'null' if v == NULL else v}" for k, v in d.items())
    def allowed(d):
        return ",".join(f"{k} in {{{'|'.join('null' if v == NULL else str(v) for v in sorted(vs, key=str))}}}"
                        for k, vs in d.items())
    return [f"switch-level {show(st)}: expected {allowed(exp)}, got {show(got)}"
            for st, exp, got, _ in truth_table(sub, spec)
            if any(got[o] not in exp[o] for o in spec.outputs)]
