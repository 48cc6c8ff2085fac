"""Transistor networks of ASD-CMOS cells, derived from the BDD of each output rail's function.

From a CellSpec (asdlib.cells): for every output rail (Y_T: f = 1, Y_F: f = 0) the reduced
ordered BDD of that rail's condition over the cell's inputs (in CellSpec.bdd_order, default
the input order), turned into
an NMOS pull-down network of the logic node X as a DCVS tree does (the BDD root next to VSS,
each node's 1-edge a transistor on the input's true rail, its 0-edge one on the false rail,
edges to the 0 terminal dropped), reduced under the dual-rail encoding, then:
  - the PMOS network is its dual (series <-> parallel; the root again next to the supply),
  - the output inverter X -> Y completes the rail.
Output: a list of Device records (name, type, gate, drain, source, bulk) per cell.

ASDDL cells (CellSpec.style "asdd"): the same BDD-derived NMOS network, but each rail's PMOS
side is a series pair on ONE input's true and false rails (the pair input), so X precharges
exactly when that input is null. The pair input is the rail's BDD root (next to VSS), and the
root node is kept whole (x_T & hi | x_F & lo, no reduction at the root): every pull-down path
then passes through one of the pair input's rails, so with the pair input null the network
is off and never fights the precharge (the reduced AND2 false rail A_F | B_F would conduct
with A null and B = 0 against the pair on A). Below the root the reductions are as above.
The pair inputs rotate over the inputs rail by rail (Y_T's pair on the first input, Y_F's on
the second, ..., in the BDD order when the cell sets one): the paper found the pair inputs' extra wiring load limits the gain, so no
input carries both pairs. With the pair input valid and the network off, X floats
(precharged high, or low after evaluating): see asdlib.switchlevel for how that is checked.

DCVS-domino cells (style "dcvs", the baseline the paper compares against): per rail the same
BDD-derived NMOS network as ASD-CMOS, standing on a clocked NMOS foot (gate CLK, node K_<rail>
to VSS), and one clocked precharge PMOS (gate CLK, VDD to X) instead of the dual network:
CLK low precharges X (outputs null), CLK high evaluates.

Cells of stages in series (CellSpec.stages, the full-adder sums): each stage is the named
catalogue cell's networks and output inverters with its inputs renamed (asdc_xor2_1 on A, B
making W; again on W, C making Y; asdd_fasum_1 likewise of asdd_xor2_1). The last stage's devices and nodes keep the plain names
(MNTA..., X_T, N1...); an inner stage's carry its output rail as their rail tag (MNWTA for
W_T's A_T pull-down, X_WT its logic node, MNIWT its inverter), so every name is unique and
says which stage it belongs to. Node numbers (N1, P1 ...) run on through the stages.

Reduction (valid for valid inputs, never wrong under partial null): when one edge of a node
reaches the 1 terminal directly, the other edge's transistor is redundant, e.g.
x_F | (x_T & G) -> x_F | G. The rail may then evaluate before every input is valid, with the
value those inputs already decide (asdlib.switchlevel.expected allows exactly that).
Likewise where the function is unate in a node's variable (lo <= hi: x_T & hi | lo; hi <= lo:
x_F & lo | hi): the other rail's transistor is dropped, so a monotone rail (majority, AO21)
uses only its own rail's inputs; it conducts under partial null only where the inputs already
valid decide the value (lo alone, or hi alone, implies the function).
"""
from dataclasses import dataclass
from functools import lru_cache
from itertools import product

from asdlib.cells import CELLS, CellSpec

ONE = ("one",)          # a short: the terminal 1
ZERO = ("zero",)        # an open: the terminal 0


def lit(name: str):
    return ("lit", name)


def ser(*xs):
    xs = [x for x in xs if x != ONE]
    if any(x == ZERO for x in xs):
        return ZERO
    flat = []
    for x in xs:
        flat += x[1] if x[0] == "ser" else [x]
    return ONE if not flat else flat[0] if len(flat) == 1 else ("ser", flat)


def par(*xs):
    xs = [x for x in xs if x != ZERO]
    if any(x == ONE for x in xs):
        return ONE
    flat = []
    for x in xs:
        flat += x[1] if x[0] == "par" else [x]
    return ZERO if not flat else flat[0] if len(flat) == 1 else ("par", flat)


def bdd_network(f, names: tuple[str, ...], whole_root: bool = False):
    """Series-parallel NMOS network (from the VSS side) conducting where f(bits) = 1.
    whole_root (ASDDL): the root node unreduced, every path through one of its rails."""
    n = len(names)

    @lru_cache(maxsize=None)
    def node(fixed: tuple[int, ...]):
        i = len(fixed)
        vals = {f(*(fixed + rest)) for rest in product((0, 1), repeat=n - i)}
        v = names[i] if i < n else None
        if whole_root and i == 0:
            lo, hi = node((0,)), node((1,))
            return par(ser(lit(f"{v}_T"), hi), ser(lit(f"{v}_F"), lo))
        if vals == {1}:
            return ONE
        if vals == {0}:
            return ZERO
        lo, hi = node(fixed + (0,)), node(fixed + (1,))
        if lo == hi:                    # the variable does not matter here
            return lo
        if hi == ONE:                   # x_T | (x_F & lo)  ->  x_T | lo
            return par(lit(f"{v}_T"), lo)
        if lo == ONE:                   # x_F | (x_T & hi)  ->  x_F | hi
            return par(lit(f"{v}_F"), hi)
        rest = list(product((0, 1), repeat=n - i - 1))
        f_lo = [f(*(fixed + (0,) + r)) for r in rest]
        f_hi = [f(*(fixed + (1,) + r)) for r in rest]
        if all(a <= b for a, b in zip(f_lo, f_hi)):    # positive unate in v: x_T & hi | lo
            return par(ser(lit(f"{v}_T"), hi), lo)
        if all(b <= a for a, b in zip(f_lo, f_hi)):    # negative unate in v: x_F & lo | hi
            return par(ser(lit(f"{v}_F"), lo), hi)
        return par(ser(lit(f"{v}_T"), hi), ser(lit(f"{v}_F"), lo))

    return node(())


def dual(e):
    if e[0] == "lit":
        return e
    if e[0] == "ser":
        return ("par", [dual(x) for x in e[1]])
    if e[0] == "par":
        return ("ser", [dual(x) for x in e[1]])
    raise ValueError(f"no dual of {e}")


@dataclass(frozen=True)
class Device:
    name: str
    type: str        # nmos | pmos
    gate: str
    drain: str
    source: str

    @property
    def bulk(self) -> str:
        return "VSS" if self.type == "nmos" else "VDD"

    # the names asdlib.switchlevel reads
    d = property(lambda self: self.drain)
    g = property(lambda self: self.gate)
    s = property(lambda self: self.source)


def _devices(expr, typ, rail, supply, top, names, counter):
    """Devices of a series-parallel expression between `supply` (its first element's side)
    and `top`; internal nodes N1, N2 ... (nmos) / P1, P2 ... (pmos) numbered per cell."""
    out = []
    if expr[0] == "lit":
        g = expr[1]
        base = f"M{'N' if typ == 'nmos' else 'P'}{rail}{g.split('_')[0]}"
        k = names.get(base, 0) + 1
        names[base] = k
        out.append(Device(base if k == 1 else f"{base}{k}", typ, g, top, supply))
    elif expr[0] == "par":
        for x in expr[1]:
            out += _devices(x, typ, rail, supply, top, names, counter)
    elif expr[0] == "ser":
        lo = supply
        for j, x in enumerate(expr[1]):
            if j == len(expr[1]) - 1:
                hi = top
            else:
                counter[typ] += 1
                hi = f"{'N' if typ == 'nmos' else 'P'}{counter[typ]}"
            out += _devices(x, typ, rail, lo, hi, names, counter)
            lo = hi
    else:
        raise ValueError(f"rail network is constant: {expr}")
    return out


def pair_input(spec: CellSpec, pin: str) -> str:
    """The input whose two rails form the PMOS precharge pair of ASDDL output rail `pin`:
    the inputs in turn over the output rails (Y_T: the first input, Y_F: the second, ...),
    in CellSpec.bdd_order when the cell sets one (default: the input order). With more
    inputs than output rails the last inputs carry no pair: the BDD order chooses which."""
    j = spec.output_pins.index(pin)
    order = spec.bdd_order or spec.inputs
    return order[j % len(order)]


def rail_networks(spec: CellSpec):
    """{output rail pin: (nmos expression, pmos expression)} for every output rail."""
    nets = {}
    for k, o in enumerate(spec.outputs):
        for rail, want in (("T", 1), ("F", 0)):
            f = (lambda *b, k=k, want=want: int(spec.func(*b)[k] == want))
            order = spec.bdd_order or spec.inputs
            if spec.style == "asdd":              # the pair input at the root, kept whole
                p = pair_input(spec, f"{o}_{rail}")
                order = (p,) + tuple(x for x in order if x != p)
            # f over the BDD order: each argument taken from its place in CellSpec order
            g = (lambda *b, f=f, order=order: f(*(b[order.index(x)] for x in spec.inputs)))
            if spec.style == "asdd":
                nets[f"{o}_{rail}"] = (bdd_network(g, tuple(order), whole_root=True),
                                       ser(lit(f"{p}_T"), lit(f"{p}_F")))
            elif spec.style == "dcvs":            # the clocked precharge instead of the dual
                nets[f"{o}_{rail}"] = (bdd_network(g, tuple(order)), lit("CLK"))
            else:
                n = bdd_network(g, tuple(order))
                nets[f"{o}_{rail}"] = (n, dual(n))
    return nets


def cell_devices(cell: str) -> list[Device]:
    """Every transistor of a two-stage ASD-CMOS cell: per output rail the BDD-derived NMOS
    network and its dual PMOS network on the logic node X_<rail>, and the output inverter
    (`drive` parallel fingers: MNIT, MNIT2, ...). An R cell's output stage is a NOR2 of X and
    RESET instead (MNI/MNR in parallel to VSS, MPR from VDD in series with MPI): the paper's
    R cell, its output inverter with RESET devices added. An RREG's first stage is a NOR2 of
    the input rail and its own output (X = NOR(A, Y)): with the output NOR2 an SR latch that A
    sets and RESET clears. An ASDDL RREG (style "asdd") drops the latch's hold NMOS (Y's
    pull-down of X): X's pull-up is then a series PMOS pair on A's rail and Y's, which
    precharges X exactly when the rail's input and output are both low (the latch cleared),
    and while the latch holds (Y high, A back to null) X floats low and keeps its charge, as
    every ASDDL dynamic node does. The ASDDL pair on A's two rails is not used there: it would
    precharge X whenever A returns to null, exactly when the RREG must hold."""
    spec = CELLS[cell]
    if spec.convert:
        return converter_devices(spec)
    if len(spec.outputs) != 1 or (spec.extra_inputs and spec.reset not in ("null", "hold")
                                  and spec.style != "dcvs"):
        raise ValueError(f"{cell}: only single-output combinational cells, R cells and RREGs are derived here")
    if spec.reset == "hold" and len(spec.inputs) != 1:
        raise ValueError(f"{cell}: an RREG holds one dual-rail input")
    devs, names, counter = [], {}, {"nmos": 0, "pmos": 0}
    if spec.stages:
        return stage_devices(spec)
    for pin, (n, p) in rail_networks(spec).items():
        rail = pin.split("_")[1]
        x = f"X_{rail}"
        if spec.reset == "hold":                    # X = NOR(A, Y): A sets, Y holds
            a = f"{spec.inputs[0]}_{rail}"
            counter["pmos"] += 1
            q = f"P{counter['pmos']}"
            # the input's PMOS at the supply end: while the latch holds (Y high) and the input
            # returns to null, the node between the PMOS charges from VDD, not from X
            devs += [Device(f"MN{rail}A", "nmos", a, x, "VSS")]
            if spec.style != "asdd":                # an ASDDL RREG's X holds its low on charge
                devs += [Device(f"MN{rail}H", "nmos", pin, x, "VSS")]
            devs += [Device(f"MP{rail}A", "pmos", a, q, "VDD"),
                     Device(f"MP{rail}H", "pmos", pin, x, q)]
        elif spec.style == "dcvs":                  # network on the clocked foot, clocked precharge
            foot = f"K_{rail}"
            devs += _devices(n, "nmos", rail, foot, x, names, counter)
            devs += [Device(f"MNK{rail}", "nmos", "CLK", foot, "VSS"),
                     Device(f"MPC{rail}", "pmos", "CLK", x, "VDD")]
        else:
            devs += _devices(n, "nmos", rail, "VSS", x, names, counter)
            devs += _devices(p, "pmos", rail, "VDD", x, names, counter)
        if spec.reset == "null":                    # output NOR2 with RESET: Y = !X & !RESET
            counter["pmos"] += 1
            q = f"P{counter['pmos']}"
            devs += [Device(f"MNI{rail}", "nmos", x, pin, "VSS"),
                     Device(f"MNR{rail}", "nmos", "RESET", pin, "VSS"),
                     Device(f"MPR{rail}", "pmos", "RESET", q, "VDD"),
                     Device(f"MPI{rail}", "pmos", x, pin, q)]
            continue
        if spec.reset == "hold":
            # the RREG's null edge is RESET's alone: its pull-down is two NMOS in series (slow,
            # as an ASD null edge should be), its pull-up two PMOS in parallel (the RESET gates
            # of the two come in pairs)
            counter["pmos"] += 1
            counter["nmos"] += 1
            devs += clearing_stage(rail, x, pin, f"P{counter['pmos']}", f"N{counter['nmos']}")
            continue
        devs += inverter(rail, x, pin, spec.drive)
    return devs


def inverter(tag: str, x: str, y: str, drive: int = 1) -> list[Device]:
    """The output inverter x -> y of the rail tagged `tag`: one NMOS / PMOS pair per finger
    (MNI<tag>, MPI<tag>, then MNI<tag>2, ...)."""
    devs = []
    for k in range(1, drive + 1):
        sfx = "" if k == 1 else str(k)
        devs += [Device(f"MNI{tag}{sfx}", "nmos", x, y, "VSS"),
                 Device(f"MPI{tag}{sfx}", "pmos", x, y, "VDD")]
    return devs


def stage_specs(spec: CellSpec) -> list[CellSpec]:
    """The stages of a cell of ASD stages in series (CellSpec.stages), each as a CellSpec of
    its own: the named catalogue cell's function on the stage's renamed inputs, making the
    stage's output (an inner stage's output, e.g. W, is an input of a later stage)."""
    if spec.style not in ("asdc", "asdd") or spec.reset or spec.drive != 1 or len(spec.outputs) != 1:
        raise ValueError(f"{spec.name}: stages in series are derived for plain ASD-CMOS and ASDDL "
                         "cells only")
    if spec.stages[-1][2] != spec.outputs[0]:
        raise ValueError(f"{spec.name}: the last stage must make the cell's output {spec.outputs[0]}")
    out_specs, made = [], set(spec.inputs)
    for k, (fn, ins, out) in enumerate(spec.stages):
        sub = CELLS[fn]
        if sub.style != spec.style or sub.stages or sub.reset or len(ins) != len(sub.inputs):
            style = {"asdc": "ASD-CMOS", "asdd": "ASDDL"}[spec.style]
            raise ValueError(f"{spec.name}: stage {k + 1} ({fn}) is not a plain {style} cell "
                             f"of {len(ins)} inputs")
        if not set(ins) <= made:
            raise ValueError(f"{spec.name}: stage {k + 1} reads {sorted(set(ins) - made)}, "
                             "made by no input or earlier stage")
        made.add(out)
        ren = dict(zip(sub.inputs, ins))
        out_specs.append(CellSpec(f"{spec.name}.{k + 1}", spec.style, tuple(ins), (out,), sub.func,
                                  (), bdd_order=tuple(ren[x] for x in sub.bdd_order)))
    return out_specs


def stage_devices(spec: CellSpec) -> list[Device]:
    """Every transistor of a cell of ASD stages in series (CellSpec.stages): per stage the
    named cell's networks on its renamed inputs, each rail's output inverter driving the
    stage's output rail (an inner stage's: a node pair inside the cell). Every stage is of the
    cell's own style; an ASDDL stage's pairs rotate over its own inputs (asdd_xor2_1 on W, C:
    Y_T's pair on W, Y_F's on C)."""
    devs, names, counter = [], {}, {"nmos": 0, "pmos": 0}
    stages = stage_specs(spec)
    for k, st in enumerate(stages):
        devs += stage_rails(st, k == len(stages) - 1, names, counter)
    return devs


def stage_rails(st: CellSpec, last: bool = True, names: dict | None = None,
                counter: dict | None = None) -> list[Device]:
    """One stage's transistors: per output rail its networks (rail_networks) on the logic node
    X_<tag> and the output inverter. The last stage's tag is the rail (T, F), an inner stage's
    its output rail (WT, WF); names / counter carry the device names and node numbers on
    through the stages of one cell (fresh ones: a stage alone)."""
    names = {} if names is None else names
    counter = {"nmos": 0, "pmos": 0} if counter is None else counter
    devs = []
    for pin, (n, p) in rail_networks(st).items():
        tag = pin.split("_")[1] if last else pin.replace("_", "")
        x = f"X_{tag}"
        devs += _devices(n, "nmos", tag, "VSS", x, names, counter)
        devs += _devices(p, "pmos", tag, "VDD", x, names, counter)
        devs += inverter(tag, x, pin)
    return devs


def null_inputs(spec: CellSpec, pin: str) -> tuple[str, ...]:
    """The inputs whose return to null can null ASDDL output rail `pin` (its dynamic node
    precharges): the rail's pair input; in a cell of stages, where that pair input is an
    inner stage's output (asdd_fasum_1's Y_T, paired on W), the inputs that null either of
    that output's rails (W_T's pair A, W_F's pair B), in input order."""
    if not spec.stages:
        return (pair_input(spec, pin),)
    stages = stage_specs(spec)
    made = {st.outputs[0]: st for st in stages}

    def nulls(st, p):
        q = pair_input(st, p)
        if q not in made:
            return {q}
        return set().union(*(nulls(made[q], f"{q}_{r}") for r in "TF"))

    return tuple(n for n in spec.inputs if n in nulls(made[spec.outputs[0]], pin))


def clearing_stage(rail: str, x: str, y: str, q: str, m: str) -> list[Device]:
    """Output stage Y = NOR(X, RESET) whose null edge is RESET's alone (the RREG's and the
    s2d's): RESET's pull-down two NMOS in series through m, its pull-up two PMOS in parallel
    from VDD to q, X's PMOS from q to Y."""
    return [Device(f"MNI{rail}", "nmos", x, y, "VSS"),
            Device(f"MNR{rail}", "nmos", "RESET", y, m),
            Device(f"MNR{rail}2", "nmos", "RESET", m, "VSS"),
            Device(f"MPR{rail}", "pmos", "RESET", q, "VDD"),
            Device(f"MPR{rail}2", "pmos", "RESET", q, "VDD"),
            Device(f"MPI{rail}", "pmos", x, y, q)]


def converter_devices(spec: CellSpec) -> list[Device]:
    """The two rail converters (CellSpec.convert), drawn as the ASD stages they are built of.
    s2d: an inverter makes XA = !A; each rail's output is a NOR2 with RESET, as the R cell's
    (Y_T = NOR(XA, RESET), Y_F = NOR(A, RESET)). Both of a rail's edges are RESET's, so its
    output stage is the RREG's: RESET's pull-down two NMOS in series (with one, the null edge
    was the faster), its pull-up two PMOS in parallel at the supply end. d2s: Y = A_T through
    two inverters (XY = !A_T), V = A_T | A_F as a NOR2 (wide parallel NMOS, series PMOS) and
    an inverter."""
    if spec.convert == "s2d":
        a = spec.inputs[0]
        devs = [Device("MNA", "nmos", a, "XA", "VSS"), Device("MPA", "pmos", a, "XA", "VDD")]
        for rail, x, q, m in (("T", "XA", "P1", "N1"), ("F", a, "P2", "N2")):
            devs += clearing_stage(rail, x, f"{spec.outputs[0]}_{rail}", q, m)
        return devs
    if spec.convert == "d2s":
        a, (y, v) = spec.inputs[0], spec.outputs
        return [Device("MNY1", "nmos", f"{a}_T", "XY", "VSS"),
                Device("MPY1", "pmos", f"{a}_T", "XY", "VDD"),
                Device("MNY", "nmos", "XY", y, "VSS"),
                Device("MPY", "pmos", "XY", y, "VDD"),
                Device("MNVT", "nmos", f"{a}_T", "XV", "VSS"),
                Device("MNVF", "nmos", f"{a}_F", "XV", "VSS"),
                Device("MPVT", "pmos", f"{a}_T", "P1", "VDD"),
                Device("MPVF", "pmos", f"{a}_F", "XV", "P1"),
                Device("MNV", "nmos", "XV", v, "VSS"),
                Device("MPV", "pmos", "XV", v, "VDD")]
    raise ValueError(f"{spec.name}: unknown converter {spec.convert!r}")
