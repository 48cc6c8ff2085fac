"""Characterisation benches: NLDM timing tables of one arc, input pin capacitances and the
energy per evaluate + null cycle of a cell (or of the kit's single-rail cells standing in for
it, on the kit's CDL) at one corner.

Timing (arc_points): each table point (side state, slew, load) its own transient of one cell
instance: a deck per side state wires the instance to it, and a .control loop sets each
point's load and linear-ramp input (null -> valid -> null on the arc's input rail) and runs
its transient, at the tables' own truncation-error factor and largest step
(config.ARC_TRTOL, ARC_TMAX_NS), so a point's values do not depend on which points share its
deck. A RESET arc (negative unate) pulses RESET high with the inputs held valid. Every table
entry is the worst over the arc's sensitising side states (the other inputs valid, or some
still or already null: every arrival and null order the protocol allows), the states
screened at three table points first (arc_tables). A dynamic (ASDDL) cell starts every bench
with all inputs null (its nodes precharged: with its pair input valid a node floats, and a DC
solution would set it anywhere), then raises the side inputs; a clocked (DCVS-domino) cell
starts with CLK low (precharge) and raises it the same way. Pin capacitances and the energy
per cycle: one ngspice run each.
"""
import math
from pathlib import Path

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.corners import CORNERS
from asdlib.char import config as K
from asdlib.char import ngspice
from asdlib.char.dualrail import NULL, pin_key, rail_levels
from asdlib.char.functional import CLK_LEAD_NS
from asdlib.char.netlist import instance, sim_copy, subckt_ports
from asdlib.kit import stdcell_ref


RUNS = BUILD / "char" / "runs"
HOLD_INIT_NS = 0.5       # a holding cell's benches open with RESET high this long, a dynamic
                         # cell's with every input null
# the tables each kind of arc has: an arc that only evaluates its output (a dynamic node's
# non-precharging input, a domino's input, an RREG's input) has the rise tables only
ARC_TABLES = {"combinational": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
              "combinational_rise": ("cell_rise", "rise_transition"),
              # a domino's CLK: rising evaluates, falling nulls (Liberty splits the two edges)
              "clock": ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
# arcs whose output keeps its value after the input returns to null
HOLDING_KINDS = ("combinational_rise",)
FALL_TABLES = ("cell_fall", "fall_transition")


def point_tables(arc: dict, side: dict) -> tuple[str, ...]:
    """The tables a point of the arc measures in side state `side`: the arc kind's, without
    the fall tables where the output holds when the input returns to null (an ASDDL rail
    paired on an inner stage's output nulls only in the arc's null_sides,
    asdlib.char.dualrail.null_sides)."""
    tabs = ARC_TABLES[arc.get("kind", "combinational")]
    if "null_sides" in arc and side not in arc["null_sides"]:
        return tuple(t for t in tabs if t not in FALL_TABLES)
    return tabs


def _workdir(root, cell, corner, name):
    return Path(root) / corner / cell / name


def _nodes(spec, k, drive: dict[str, str]):
    """Node map of instance k: inputs from drive {pin: node}, outputs out<k>_<pin>."""
    n = dict(drive)
    n.update({p: f"o{k}_{p}" for p in spec.output_pins})
    n.update(VDD="vdd", VSS="0")
    return n


def _levels_nodes(spec, state, hi=None):
    """Static input nodes for a state: 'vhi' (a source at VDD) or '0'; in a dynamic cell's
    timing benches 'vside' (a source rising to VDD after the precharge opening, _side_source)."""
    hi = hi or ("vside" if spec.style == "asdd" else "vhi")
    out = {p: (hi if v else "0") for p, v in rail_levels(spec, state).items()}
    if spec.style == "dcvs" and out["CLK"] != "0":
        out["CLK"] = "vside"          # evaluate after a precharge opening
    return out


def _side_source(vdd) -> str:
    """A dynamic cell's side inputs: null for the first part of HOLD_INIT_NS, then valid."""
    return f"vside vside 0 PWL(0 0 {HOLD_INIT_NS / 2}n 0 {HOLD_INIT_NS * 0.7}n {vdd})"


# the points at which an arc's sensitising states are screened (table index pairs): the
# table's two diagonal corners and its middle; the full table is then simulated for every
# state that is the slowest of any edge at any of them
SCREEN_POINTS = ((0, 0), (K.MID, K.MID), (len(K.SLEWS_NS) - 1, len(K.LOADS_PF) - 1))
# states within this fraction of the slowest at a screening point count as the slowest there
# (near-ties, e.g. a side input valid or null through an off branch, would otherwise double
# the table runs for a difference below the re-simulation's own agreement)
SCREEN_TIE = 0.01


def arc_tables(cell: str, netlist: str, corner: str, arc: dict,
               slews=K.SLEWS_NS, loads=K.LOADS_PF, root=RUNS) -> dict[str, list[list[float]]]:
    """cell_rise, rise_transition, cell_fall, fall_transition tables (ns) of one arc, each
    entry the worst (largest, worst_tables) over the arc's sensitising states (arc["sides"]:
    the other inputs valid, or some of them still or already null, as the protocol allows).

    One state: its table. Several: each state is simulated at SCREEN_POINTS (the screening
    run), the table (the table run) for every state that is the slowest of some table at some
    screening point, and each entry is the largest over those. The arc gets "worst": {table: the side
    state whose value stands at the middle entry}."""
    sides = arc.get("sides") or [arc["side"]]
    kind = arc.get("kind", "combinational")
    name = f"arc_{arc['pin']}_{arc['out']}"
    chosen = list(range(len(sides)))
    if len(sides) > 1:
        pts = [(k, slews[i], loads[j]) for k in chosen for i, j in SCREEN_POINTS]
        screen = [(sides[k], sl, ld) for k, sl, ld in pts]
        sname = f"screen_{arc['pin']}_{arc['out']}"
        got = checked(arc_points(cell, netlist, corner, arc, screen, sname, root), screen, arc,
                      f"{cell} {corner} {sname}")
        chosen = slowest_states({(sl, ld, tab): {k: got[n][tab] for n, (k, sl2, ld2) in enumerate(pts)
                                                  if (sl2, ld2) == (sl, ld) and tab in got[n]}
                                 for _, sl, ld in pts for tab in ARC_TABLES[kind]})
    grid = [(k, i, j) for k in chosen for i in range(len(slews)) for j in range(len(loads))]
    pts = [(sides[k], slews[i], loads[j]) for k, i, j in grid]
    got = checked(arc_points(cell, netlist, corner, arc, pts, name, root), pts, arc,
                  f"{cell} {corner} {name}")
    return worst_tables(got, grid, sides, kind, len(slews), len(loads), arc,
                        f"{cell} {corner} {name}")


def checked(got: list[dict], points: list, arc: dict, where: str) -> list[dict]:
    """got, the simulated points ({table: ns}) of `points` (side state, slew, load), if there
    is one for each point and each holds every table it measures (point_tables) as a finite
    number; else a SimError naming the point."""
    if len(got) != len(points):
        raise ngspice.SimError(f"{where}: {len(got)} simulated points for {len(points)} points")
    for vals, (side, s, c) in zip(got, points):
        for t in point_tables(arc, side):
            v = vals.get(t)
            if not isinstance(v, float) or not math.isfinite(v):
                raise ngspice.SimError(f"{where}: {t} at slew {s} ns, load {c} pF, side "
                                       f"{side} is {v}, not a number")
    return got


def worst_tables(got: list[dict], grid: list[tuple], sides: list, kind: str, n_slews: int,
                 n_loads: int, arc: dict, where: str) -> dict[str, list[list[float]]]:
    """The tables of the arc kind from the simulated points got[n] ({table: ns}, checked) at
    grid[n] = (state, slew index, load index): each entry the largest over the states,
    whatever its sign (a slow input's delay can be negative); arc["worst"] = {table: the side
    state of the middle entry}; a fall table only over the states whose output nulls
    (point_tables). An entry no state filled is a SimError naming it."""
    tabs = {t: [[None] * n_loads for _ in range(n_slews)] for t in ARC_TABLES[kind]}
    worst = {}
    for n, (k, i, j) in enumerate(grid):
        for t in point_tables(arc, sides[k]):
            v = got[n][t]
            if tabs[t][i][j] is None or v > tabs[t][i][j]:   # a tie keeps the first (valid) state
                tabs[t][i][j] = v
                if (i, j) == (K.MID, K.MID):
                    worst[t] = sides[k]
    empty = [f"{t}[{i}][{j}]" for t, rows in tabs.items() for i, row in enumerate(rows)
             for j, v in enumerate(row) if v is None]
    if empty:
        raise ngspice.SimError(f"{where}: no state filled {', '.join(empty[:6])}"
                               + (f" and {len(empty) - 6} more" if len(empty) > 6 else ""))
    arc["worst"] = worst
    return tabs


def slowest_states(screen: dict) -> list[int]:
    """The states to simulate the full table for, from screen = {(point, table): {state:
    value}}: for each, the slowest state unless one already kept is within SCREEN_TIE of it."""
    keep = []
    for vals in screen.values():
        top = max(vals.values())
        near = [k for k, v in vals.items() if v >= top - abs(top) * SCREEN_TIE]
        if not set(near) & set(keep):       # a state kept already is as slow
            keep.append(max(near, key=vals.get))
    return sorted(keep)


def arc_points(cell: str, netlist: str, corner: str, arc: dict, points: list, name: str,
               root=RUNS, per_deck: int | None = None,
               step: tuple[float, float] = (K.ARC_TRTOL, K.ARC_TMAX_NS)) -> list[dict[str, float]]:
    """Per point (side state, input slew ns, load pF) its {table: ns} for the arc kind's
    tables (point_tables), each point its own transient of one cell instance.

    The points of one side state share a deck (one instance wired to that state, its output
    rails loaded by capacitors): a .control loop sets each point's load and input ramp (null
    -> valid -> null on the arc's input rail) and runs its transient (arc_control). A
    point's result therefore does not depend on which other points share its deck or in
    which order they run (the decks differ only in how the points are grouped); per_deck
    caps the points of a deck (None: every point of the state in one deck). step: the
    transients' truncation-error factor and largest step (ns); a reference run passes a finer
    one (asdlib.char.speed). The decks are named <name>_<n>, run one after another."""
    spec = CELLS[cell]
    work = _workdir(root, cell, corner, name)
    ports = subckt_ports(netlist, cell)
    local = sim_copy(netlist, work / f"{cell}.spice")
    groups = {}
    for k, (side, _, _) in enumerate(points):
        key = repr(sorted(side.items()))
        groups.setdefault(key, []).append(k)
    decks = [ks[n:n + (per_deck or len(ks))] for ks in groups.values()
             for n in range(0, len(ks), per_deck or len(ks))]
    out = {}
    for d, ks in enumerate(decks):
        deck_name = f"{name}_{d}"
        deck = arc_deck(spec, corner, arc, local, points, ks, f"{cell} {corner} {deck_name}",
                        ports, step)
        vals = ngspice.run(deck, work, deck_name)
        for k in ks:
            out[k] = point_result(spec, corner, arc, points[k], k, vals,
                                  f"{cell} {corner} {deck_name} side {points[k][0]} "
                                  f"slew {points[k][1]} load {points[k][2]}")
    return [out[k] for k in range(len(points))]


def point_times(spec, arc: dict, slew: float,
                settle_ns: float = K.SETTLE_NS) -> tuple[float, float, float, float]:
    """(ramp, t1, t2, tstop) ns of a point: the input edge toward valid starts at t1, the one
    back to null at t2, each followed by settle_ns; a holding cell's and a dynamic cell's
    bench opens with HOLD_INIT_NS (RESET pulse, or every input null), a dynamic cell's RESET
    arc lets the side state evaluate first."""
    ramp = K.full_ramp(slew)
    dyn = spec.style in ("asdd", "dcvs")
    t1 = 0.1 + (HOLD_INIT_NS if spec.reset == "hold" or dyn else 0.0)
    if dyn and arc.get("sense") == "negative_unate":
        t1 += settle_ns
    t2 = t1 + ramp + settle_ns
    return ramp, t1, t2, t2 + ramp + settle_ns


def arc_deck(spec, corner: str, arc: dict, local: Path, points: list, ks: list[int],
             title: str, ports: list[str], step: tuple[float, float]) -> str:
    """The deck of points[k] for k in ks (one side state): one instance X0, its arc input on
    source vin, every output rail on a capacitor; in a .control block per point the loads
    and the input's PWL altered, its transient run, its measurements taken (arc_control)."""
    vdd = CORNERS[corner].vdd
    hold = spec.reset == "hold"
    dyn = spec.style in ("asdd", "dcvs")
    side = points[ks[0]][0]
    if any(points[k][0] != side for k in ks):
        raise ValueError(f"{title}: a deck's points must share one side state")
    lines = [ngspice.header(corner, local, title, trtol=step[0]),
             f"vdd vdd 0 {vdd}", f"vhi vhi 0 {vdd}"]
    if hold:
        lines.append(f"vrst rst 0 PWL(0 {vdd} {HOLD_INIT_NS / 2}n {vdd} {HOLD_INIT_NS * 0.7}n 0)")
    if dyn:
        lines.append(_side_source(vdd))
    base = dict(side, **{pin_key(spec, arc["pin"]): NULL})   # the arc's input null
    static = _levels_nodes(spec, base)
    if hold and arc["pin"] != "RESET":
        static["RESET"] = "rst"    # a latch starts from its reset state: RESET pulse first
    nodes = _nodes(spec, 0, dict(static, **{arc["pin"]: "in0"}))
    lines.append(instance("X0", spec.name, ports, nodes))
    _, t1, t2, _ = point_times(spec, arc, points[ks[0]][1])
    lines.append(f"vin in0 0 PWL(0 0 {t1}n 0 {t1 + 0.1}n {vdd})")   # altered per point
    lines += [f"c_{p} {nodes[p]} 0 {points[ks[0]][2]}p" for p in spec.output_pins]
    lines.append(".control")
    for k in ks:
        lines += arc_control(spec, corner, arc, points[k], k, nodes[arc["out"]], step[1])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def arc_control(spec, corner: str, arc: dict, point: tuple, k: int, o: str,
                tmax_ns: float, settle_ns: float = K.SETTLE_NS) -> list[str]:
    """The .control lines of point k: its loads and input ramp, its transient (largest step
    tmax_ns, settle_ns after each input edge),
    its measurements cr/rt/cf/ft<k> and the output at the second input edge and at the end
    (vs/ve<k>), then the
    run's vectors freed. Positive unate: the input's rise at t1 evaluates the output, its fall
    at t2 nulls it; negative unate (RESET): the rise at t1 clears it, the fall at t2 lets it
    rise again. Each output edge is searched from the window its input edge opens."""
    vdd = CORNERS[corner].vdd
    side, s, c = point
    ramp, t1, t2, tstop = point_times(spec, arc, s, settle_ns)
    neg = arc.get("sense") == "negative_unate"
    lo, mid, hi = K.SLEW_LO * vdd, K.DELAY_TH * vdd, K.SLEW_HI * vdd
    t_r, t_f = (t1, t2) if not neg else (t2, t1)
    td_r, td_f = (0.0 if t_r == t1 else t2), (0.0 if t_f == t1 else t2)
    return [
        *[f"alter c_{p} = {c}p" for p in spec.output_pins],
        f"alter @vin[pwl] = [ 0 0 {t1}n 0 {t1 + ramp:.5f}n {vdd} {t2:.5f}n {vdd} "
        f"{t2 + ramp:.5f}n 0 ]",
        f"tran {K.TSTEP_NS}n {tstop:.5f}n 0 {tmax_ns:g}n",
        f"meas tran cr{k} TRIG AT={t_r + ramp / 2:.6f}n TARG v({o}) VAL={mid} TD={td_r:.5f}n RISE=1",
        f"meas tran rt{k} TRIG v({o}) VAL={lo} TD={td_r:.5f}n RISE=1 "
        f"TARG v({o}) VAL={hi} TD={td_r:.5f}n RISE=1",
        f"meas tran cf{k} TRIG AT={t_f + ramp / 2:.6f}n TARG v({o}) VAL={mid} TD={td_f:.5f}n FALL=1",
        f"meas tran ft{k} TRIG v({o}) VAL={hi} TD={td_f:.5f}n FALL=1 "
        f"TARG v({o}) VAL={lo} TD={td_f:.5f}n FALL=1",
        f"meas tran vs{k} FIND v({o}) AT={t2:.5f}n",
        f"meas tran ve{k} FIND v({o}) AT={tstop - K.TSTEP_NS:.5f}n",   # the run's last point
                                                         # may fall short of tstop by rounding
        "destroy all",
    ]


def point_result(spec, corner: str, arc: dict, point: tuple, k: int, vals, where: str,
                 settle_ns: float = K.SETTLE_NS) -> dict:
    """{table: ns} of point k from its deck's measurements, once its output has settled: at
    the second input edge (vs) and at the end (ve) it must stand at the rail its edge drove
    it to (a latch or a dynamic node holds its value after the input returns to null)."""
    vdd = CORNERS[corner].vdd
    vs, ve = ngspice.need(vals, f"vs{k}", where), ngspice.need(vals, f"ve{k}", where)
    if arc.get("sense") == "negative_unate":
        vs, ve = vdd - vs, vdd - ve       # low while the input is high, high at the end
    tabs = point_tables(arc, point[0])
    if arc.get("kind", "combinational") in HOLDING_KINDS or "cell_fall" not in tabs:
        ve = vdd - ve                     # a latch (or a dynamic node) holds its value
    if vs < 0.98 * vdd or ve > 0.02 * vdd:
        raise ngspice.SimError(f"{where}: output did not settle within {settle_ns} ns")
    return {tab: ngspice.need(vals, f"{key}{k}", where) * 1e9
            for key, tab in (("cr", "cell_rise"), ("rt", "rise_transition"),
                             ("cf", "cell_fall"), ("ft", "fall_transition"))
            if tab in tabs}


def pin_caps(cell: str, netlist: str, corner: str, states: dict[str, list[dict]],
             root=RUNS) -> dict:
    """{pin: (rise_cap, fall_cap)} in pF: the charge the pin's source delivers over its own
    rising (falling) edge, 0-100 % of a linear ramp of K.CAP_SLEW_NS (20-80 %), divided by
    VDD; the largest over the states in `states[pin]` (the side states of the pin's arcs: the
    other inputs as each arc sensitises it, so the output switches during the edge and its
    coupling back through the input devices is counted), every output rail loaded with
    K.CAP_LOAD_PF. One definition for every pin kind (data rails, RESET, CLK). The charge
    drawn after the edge has ended (an output still settling) is not the driver's load
    while it switches, and is not counted."""
    spec = CELLS[cell]
    vdd = CORNERS[corner].vdd
    work = _workdir(root, cell, corner, "pincap")
    ports = subckt_ports(netlist, cell)
    local = sim_copy(netlist, work / f"{cell}.spice")
    ramp = K.full_ramp(K.CAP_SLEW_NS)
    hold = spec.reset == "hold"
    dyn = spec.style in ("asdd", "dcvs")
    t1 = 0.1 + (HOLD_INIT_NS if hold or dyn else 0.0)
    t2 = t1 + ramp + K.SETTLE_NS
    tstop = t2 + ramp + K.SETTLE_NS
    lines = [ngspice.header(corner, local, f"{cell} {corner} pin capacitance"),
             f"vdd vdd 0 {vdd}", f"vhi vhi 0 {vdd}"]
    if hold:
        lines.append(f"vrst rst 0 PWL(0 {vdd} {HOLD_INIT_NS / 2}n {vdd} {HOLD_INIT_NS * 0.7}n 0)")
    if dyn:
        lines.append(_side_source(vdd))
    missing = [p for p in spec.input_pins if not states.get(p)]
    if missing:
        raise ValueError(f"{cell}: no state for the pin capacitance of {missing}")
    runs = [(pin, st) for pin in spec.input_pins for st in states[pin]]
    for k, (pin, st) in enumerate(runs):
        static = _levels_nodes(spec, dict(st, **{pin_key(spec, pin): NULL}))
        if hold and pin != "RESET":
            static["RESET"] = "rst"    # a latch starts from its reset state
        nodes = _nodes(spec, k, dict(static, **{pin: f"in{k}"}))
        lines.append(instance(f"X{k}", cell, ports, nodes))
        lines.append(f"vin{k} in{k} 0 PWL(0 0 {t1}n 0 {t1 + ramp:.5f}n {vdd} "
                     f"{t2}n {vdd} {t2 + ramp:.5f}n 0)")
        lines += [f"c{k}_{p} {nodes[p]} 0 {K.CAP_LOAD_PF}p" for p in spec.output_pins]
        lines += [f".meas tran qr{k} INTEG i(vin{k}) FROM={t1}n TO={t1 + ramp:.5f}n",
                  f".meas tran qf{k} INTEG i(vin{k}) FROM={t2}n TO={t2 + ramp:.5f}n"]
    lines += [f".tran {K.TSTEP_NS}n {tstop}n 0 {K.TMAX_NS}n", ".end", ""]
    vals = ngspice.run("\n".join(lines), work, "pincap")
    out = {}
    for k, (pin, st) in enumerate(runs):
        where = f"{cell} {corner} pin cap {pin} side {st}"
        qr, qf = ngspice.need(vals, f"qr{k}", where), ngspice.need(vals, f"qf{k}", where)
        cr, cf = -qr / vdd * 1e12, qf / vdd * 1e12
        if cr <= 0 or cf <= 0:
            raise ngspice.SimError(f"{where}: charge of the wrong sign ({cr:.5g} / {cf:.5g} pF)")
        r0, f0 = out.get(pin, (0.0, 0.0))
        out[pin] = (max(r0, cr), max(f0, cf))
    return out


def pin_states(arcs_of_cell: list[dict]) -> dict[str, list[dict]]:
    """{input pin: the distinct side states of its arcs} (pin_caps' states)."""
    out = {}
    for a in arcs_of_cell:
        for st in a.get("sides") or [a["side"]]:
            if st not in out.setdefault(a["pin"], []):
                out[a["pin"]].append(st)
    return out


def cycle_waves(spec, vdd: float):
    """Input waves of the energy bench: ({pin: [(t ns, V)]}, stop time ns, cycles). One cycle
    per valid vector at K.ENERGY_FREQ_MHZ: the inputs go valid at the cycle start and null at
    its half (linear edges of K.FUNC_SLEW_NS). A clocked (DCVS-domino) cell's CLK takes those
    two edges instead and the inputs follow it by the functional check's CLK_LEAD_NS."""
    if spec.convert or [p for p in spec.extra_inputs if not (spec.style == "dcvs" and p == "CLK")]:
        raise ValueError(f"{spec.name}: the energy bench drives dual-rail inputs (and a domino's CLK) only")
    period = 1e3 / K.ENERGY_FREQ_MHZ                  # ns
    ramp = K.full_ramp(K.FUNC_SLEW_NS)
    lead = CLK_LEAD_NS if spec.style == "dcvs" else 0.0
    waves = {p: [(0.0, 0.0)] for p in spec.input_pins}
    vectors = [ins for ins, _ in spec.valid_vectors()]
    for k, ins in enumerate(vectors):
        tv, tn = k * period, k * period + period / 2
        if lead:
            waves["CLK"] += [(tv, 0.0), (tv + ramp, vdd), (tn, vdd), (tn + ramp, 0.0)]
        for n, v in ins.items():
            for rail, level in zip("TF", spec.rails(v)):
                if level:
                    waves[f"{n}_{rail}"] += [(tv + lead, 0.0), (tv + lead + ramp, vdd),
                                             (tn + lead, vdd), (tn + lead + ramp, 0.0)]
    return waves, len(vectors) * period, len(vectors)


def supply_energy(head: list[str], spec, vdd: float, work: Path, title: str) -> float:
    """Energy (fJ) per cycle the source vdd delivers to the circuit of `head` (models,
    netlist, `vdd` source, instances on nodes in_<pin> / out_<pin>) under cycle_waves, every
    out_<pin> of the spec loaded with K.FUNC_LOAD_PF; the ideal input sources' charge is not
    counted."""
    waves, tstop, cycles = cycle_waves(spec, vdd)
    lines = list(head)
    for p in spec.input_pins:
        pts = sorted(set(waves[p]))
        lines.append(f"v_{p} in_{p} 0 PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts) + ")")
    lines += [f"c_{p} out_{p} 0 {K.FUNC_LOAD_PF}p" for p in spec.output_pins]
    lines += [f".meas tran q INTEG i(vdd) FROM=0 TO={tstop}n",
              f".tran {K.TSTEP_NS}n {tstop}n 0 {K.TMAX_NS}n", ".end", ""]
    vals = ngspice.run("\n".join(lines), work, "energy")
    q = ngspice.need(vals, "q", f"{title} energy")
    return -q * vdd / cycles * 1e15


def energy_per_cycle(cell: str, netlist: str, corner: str, root=RUNS) -> float:
    """Energy (fJ) the VDD supply delivers per cycle, averaged over one cycle per valid
    vector (cycle_waves), every output rail loaded with K.FUNC_LOAD_PF."""
    spec = CELLS[cell]
    vdd = CORNERS[corner].vdd
    work = _workdir(root, cell, corner, "energy")
    ports = subckt_ports(netlist, cell)
    local = sim_copy(netlist, work / f"{cell}.spice")
    nodes = {p: f"in_{p}" for p in spec.input_pins}
    nodes.update({p: f"out_{p}" for p in spec.output_pins}, VDD="vdd", VSS="0")
    head = [ngspice.header(corner, local, f"{cell} {corner} energy per cycle"),
            f"vdd vdd 0 {vdd}", instance("X1", cell, ports, nodes)]
    return supply_energy(head, spec, vdd, work, f"{cell} {corner}")


def kit_energy_per_cycle(cell: str, pair: tuple, corner: str, root=RUNS) -> float:
    """Energy (fJ) per cycle of the kit's single-rail cells standing in for `cell`, under the
    same dual-rail input waves and output loads as energy_per_cycle. pair = ((kit cell,
    {kit pin: our pin}), ...): each kit cell's inputs on our input rails, its output as one of
    our output rails; a name that is neither (n1) is a net between two kit cells, unloaded.
    Simulated on the kit's CDL (its schematic netlist: no layout parasitics)."""
    spec = CELLS[cell]
    vdd = CORNERS[corner].vdd
    work = _workdir(root, cell, corner, "kit_energy")
    work.mkdir(parents=True, exist_ok=True)
    subset = work / "kit_cells.cdl"
    subset.write_text(_kit_subckts([k for k, _ in pair]))
    local = sim_copy(subset, work / "kit_cells.spice")
    head = [ngspice.header(corner, local, f"{cell} kit pair {corner} energy per cycle"),
            f"vdd vdd 0 {vdd}"]
    for i, (kit, pins) in enumerate(pair):
        nodes = {kp: (f"in_{p}" if p in spec.input_pins else f"out_{p}") for kp, p in pins.items()}
        nodes.update(VDD="vdd", VSS="0")
        head.append(instance(f"XK{i}", kit, subckt_ports(local, kit), nodes))
    return supply_energy(head, spec, vdd, work, f"{cell} kit pair {corner}")


def _kit_subckts(names: list[str]) -> str:
    """The .SUBCKT blocks of the named cells from the kit's CDL."""
    out, keep = [], False
    for line in (stdcell_ref() / "cdl" / "sg13g2_stdcell.cdl").read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT":
            keep = tok[1] in names
        if keep:
            out.append(line)
        if tok and tok[0].upper() == ".ENDS":
            keep = False
    found = {l.split()[1] for l in out if l.split()[0].upper() == ".SUBCKT"}
    if found != set(names):
        raise ValueError(f"kit CDL lacks {sorted(set(names) - found)}")
    return "\n".join(out) + "\n"
