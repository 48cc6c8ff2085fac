"""Dual-rail semantics of a CellSpec: input states (0, 1, null), the output each state forces,
the monotone rail functions and the sensitised timing arcs.

An output rail is high when the valid inputs alone force its value whatever the null inputs
become (early evaluation, as the monotone rail networks do); null inputs leave it low.
A cell with RESET (CellSpec.reset == "null", the R cell): a state may carry RESET (0 or 1,
default 0); RESET = 1 forces every output null. Its timing arcs add RESET -> each output
rail, negative unate (RESET rising clears the rail, falling lets it evaluate again).
A holding cell (reset == "hold", the RREG) forces the same outputs from its reset state; its
input arcs are latch enables (rising_edge, rise only: the output holds when the input
returns to null) and its RESET arcs clears.
A dynamic (ASDDL) cell's rail is high only while its precharge pair input
(asdlib.networks.pair_input) is valid: with that input null the rail is null whatever the
others decide. Its arcs from the pair input evaluate and null the rail (combinational); its
arcs from the other inputs only evaluate it (combinational_rise: when such an input returns to
null the dynamic node keeps its charge and the rail holds until the pair input goes null).
A clocked DCVS-domino cell (style "dcvs"): a state may carry CLK (default 1, evaluate);
CLK = 0 precharges every rail null. Its input arcs only evaluate (combinational_rise: with CLK
high a rail holds when its inputs return to null); its CLK arcs (kind "clock") evaluate on
CLK rising and null on CLK falling (Liberty: a rising_edge and a falling_edge group).
"""
from itertools import combinations, product

from asdlib.cells import CellSpec
from asdlib.networks import pair_input

NULL = None


def forced(spec: CellSpec, state: dict) -> dict[str, tuple[int, int]]:
    """{output: (T, F) rail levels} for an input state {input: 0 | 1 | None[, RESET: 0 | 1]}."""
    if spec.reset and state.get("RESET"):
        return {y: (0, 0) for y in spec.outputs}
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
        out[y] = spec.rails(seen.pop()) if len(seen) == 1 else (0, 0)
        if spec.style == "asdd":          # a rail whose pair input is null is precharged: null
            out[y] = tuple(0 if state[pair_input(spec, f"{y}_{r}")] is NULL else lv
                           for r, lv in zip("TF", out[y]))
    return out


def all_states(spec: CellSpec):
    """Every legal input state: each input 0, 1 or null (and RESET 0 or 1 where it exists)."""
    resets = (0, 1) if spec.reset else (None,)
    clks = (1, 0) if spec.style == "dcvs" else (None,)
    for r in resets:
        for c in clks:
            for vals in product((0, 1, NULL), repeat=len(spec.inputs)):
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


def arcs(spec: CellSpec) -> list[dict]:
    """Sensitised arcs: input rail rising forces output rail rising (evaluation) and its
    falling returns the output to null. Each arc: out, pin, side (other inputs' values)."""
    found = []
    for y in spec.outputs:
        for r in "TF":
            for n in spec.inputs:
                for s in "TF":
                    for side_vals in product((1, 0), repeat=len(spec.inputs) - 1):
                        others = [m for m in spec.inputs if m != n]
                        side = dict(zip(others, side_vals))
                        null_state = dict(side, **{n: NULL})
                        on_state = dict(side, **{n: 1 if s == "T" else 0})
                        if forced(spec, null_state)[y] == (0, 0) and \
                                forced(spec, on_state)[y]["TF".index(r)]:
                            found.append(dict(out=f"{y}_{r}", pin=f"{n}_{s}", side=side))
                            break
    if spec.reset == "hold":          # an RREG: its input sets the latch, RESET clears it
        found = [dict(a, kind="rising_edge") for a in found]
    if spec.style == "asdd":          # only the pair input's rails null a dynamic rail
        found = [a if a["pin"].rsplit("_", 1)[0] == pair_input(spec, a["out"])
                 else dict(a, kind="combinational_rise") for a in found]
    if spec.style == "dcvs":          # only CLK nulls a domino rail
        found = [dict(a, kind="combinational_rise") for a in found]
        for y in spec.outputs:
            for r in "TF":
                side = next(ins for ins, _ in spec.valid_vectors()
                            if forced(spec, ins)[y]["TF".index(r)])
                found.append(dict(out=f"{y}_{r}", pin="CLK", side=side, kind="clock"))
    if spec.reset:
        for y in spec.outputs:
            for r in "TF":
                k = "TF".index(r)
                side = next(ins for ins, _ in spec.valid_vectors()
                            if forced(spec, ins)[y][k])
                found.append(dict(out=f"{y}_{r}", pin="RESET", side=side, sense="negative_unate",
                                  kind="clear" if spec.reset == "hold" else "combinational"))
    return found


def output_function(spec: CellSpec, pin: str) -> str:
    """Liberty function of an output rail: its rail function, and !RESET where RESET clears."""
    if spec.reset == "hold":
        return f"IQ_{pin}"            # the latch state (asdlib.char.liberty writes its group)
    f = " | ".join("(" + " & ".join(t) + ")" for t in rail_function(spec, pin))
    if spec.style == "dcvs":
        return f"({f}) & CLK"
    return f"({f}) & !RESET" if spec.reset == "null" else f
