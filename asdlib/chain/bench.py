"""The chain bench's netlists, ngspice runs and measurements (asdlib.chain describes the chain).

One ngspice run per chain and corner (asdlib.char.ngspice.run: the kit's .spiceinit, one
thread), the cells' Magic-extracted netlists included as they are (asdlib.char.netlist.sim_copy,
as the characteriser does) under the same header (asdlib.char.ngspice.header: the corner's
model section, temperature and options; the kit's MOS models' defaults on both sides).

Our cells (dual-rail), one run: the path input goes null -> 1 (A_T rises) -> null -> 0 (A_F
rises) -> null; the side inputs are valid at their non-controlling values from before each
wave until the wave has gone back to null along the chain, then null for SIDE_NS (every ASDDL
rail precharges), then valid again. Per stage and wave the delay from the input rail's 50 %
VDD crossing to the output rail's: evaluation (the rail rising) and null (it falling) for the
T path (value 1) and the F path (value 0). A rail that does not return to null when its input
rail does, with the side inputs held valid (an ASDDL rail whose precharge pair is a side input:
it nulls when that input does, in every stage at once), has no null delay along the chain:
its null is None in the results and the reason is given (null_holds); the switch-level model
(asdlib.char.dualrail) decides which rails those are, and the run checks it.

Kit cells, one run: the path input rises, then falls; the side inputs at DC. An inverting
chain alternates edges along the stages: each stage's delay counts as a rise or a fall by its
output's edge (edge).

Every stage's crossing is measured (a crossing missing or outside its wave's window, or an
ngspice failure, is an error), and at the end of every phase every stage output is checked at
the level the model gives (above FUNC_HIGH or below FUNC_LOW of VDD): a window too short for
the slowest corner, or a cell that does not switch as modelled, stops the run.
"""
from pathlib import Path
from statistics import fmean

from asdlib import ROOT
from asdlib.cells import CELLS
from asdlib.chain import (CHAIN_DIR, KIT_PEX_DIR, MEAN_STAGES, PATH_INPUT, STAGES, WIRE_FF,
                          ChainError, check_kit_sides, check_sides)
from asdlib.char import config as K
from asdlib.char import ngspice
from asdlib.char.dualrail import NULL, forced, settled
from asdlib.char.netlist import default_netlist, instance, sim_copy, subckt_ports
from asdlib.corners import CORNERS

RUNS = CHAIN_DIR / "runs"
RAMP_NS = 0.05          # 0-100 % edge of the path source and of the side sources
WINDOW_NS = 15.0        # a wave's window: the slowest chain (asdd_fasum_1 null at ss, ~9.5 ns
                        # over its 8 stages) settles well inside it (checked at its end)
SIDE_NS = 2.0           # side inputs valid this long before a wave, null this long after it
START_NS = 0.5          # the first event (side inputs valid; the kit's path input rising)
LEVEL_LEAD_NS = 0.001   # the level checks: this long before the next phase starts
RAILS = ("T", "F")


# --- schedule -------------------------------------------------------------------------------
def our_phases(sides: dict) -> list[dict]:
    """The phases of our chain's run, in order: each {"t": start ns, "state": the cell's input
    state {input: 0 | 1 | NULL} from then on, "wave": (kind, rail) where the path input
    changes (evaluation or null of the T or F path), else None}. The run stops at the last
    phase's start + SIDE_NS."""
    null_all = {PATH_INPUT: NULL, **{n: NULL for n in sides}}
    valid = lambda a: {PATH_INPUT: a, **sides}       # noqa: E731
    t, out = START_NS, []
    for value, rail in ((1, "T"), (0, "F")):
        out.append(dict(t=t, state=valid(NULL), wave=None))             # sides valid
        t += SIDE_NS
        out.append(dict(t=t, state=valid(value), wave=("eval", rail)))  # A valid
        t += WINDOW_NS
        out.append(dict(t=t, state=valid(NULL), wave=("null", rail)))   # A null
        t += WINDOW_NS
        out.append(dict(t=t, state=null_all, wave=None))                # sides null
        t += SIDE_NS
    return out


def kit_phases() -> list[dict]:
    """The kit chain's phases: the path input rises (value 1), then falls (value 0)."""
    return [dict(t=START_NS, value=1), dict(t=START_NS + WINDOW_NS, value=0)]


def stop_ns(phases: list[dict], ours: bool) -> float:
    return phases[-1]["t"] + (SIDE_NS if ours else WINDOW_NS)


def phase_end(phases: list[dict], p: int, ours: bool) -> float:
    return phases[p + 1]["t"] if p + 1 < len(phases) else stop_ns(phases, ours)


def model_levels(cell: str, phases: list[dict]) -> list[dict[str, int]]:
    """Per phase the settled output rail levels {T: 0 | 1, F: 0 | 1} of one stage (every stage
    alike: the chain does not invert), by the switch-level model: a static cell's forced
    outputs, an ASDDL cell's settled ones (a rail holds until its pair input is null)."""
    spec = CELLS[cell]
    y = spec.outputs[0]
    out, before = [], None
    for ph in phases:
        if spec.style == "asdd":
            before = settled(spec, ph["state"], before)
            lv = before[y]
        else:
            lv = forced(spec, ph["state"])[y]
        out.append(dict(zip(RAILS, lv)))
    return out


def source_levels(phases: list[dict]) -> list[dict[str, int]]:
    """Per phase the path input's rail levels (node 0 of the chain)."""
    rails = lambda v: (0, 0) if v is NULL else CELLS_RAILS[v]    # noqa: E731
    return [dict(zip(RAILS, rails(ph["state"][PATH_INPUT]))) for ph in phases]


CELLS_RAILS = {1: (1, 0), 0: (0, 1)}


def edge(k: int, value: int, inverting: bool) -> str:
    """The edge ("rise" / "fall") of a kit chain's node k (0: the path source; k: stage k's
    output) when the path input goes to `value`: an inverting chain alternates."""
    level = value ^ (k % 2) if inverting else value
    return "rise" if level else "fall"


# --- netlists -------------------------------------------------------------------------------
def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def rail_wave(phases: list[dict], level_of, vdd: float) -> str:
    """A PWL source for one rail: at each phase start it ramps (RAMP_NS) to level_of(phase)."""
    pts, cur = [(0.0, 0.0)], 0
    for ph in phases:
        lv = level_of(ph)
        if lv != cur:
            pts += [(ph["t"], cur * vdd), (ph["t"] + RAMP_NS, lv * vdd)]
            cur = lv
    return _pwl(pts)


def _rail_high(value, rail: str) -> int:
    """A dual-rail input's rail level for value 0 / 1 / NULL."""
    return 0 if value is NULL else CELLS_RAILS[value][RAILS.index(rail)]


def our_deck(cell: str, netlist: Path, corner: str, work: Path) -> tuple[str, dict]:
    """(the deck, its plan) of our cell's chain at `corner`. The plan holds the phases, the
    model's levels per phase, and the measurement names: "cross"[(p, k)] for node k's
    crossing in wave phase p, "level"[(p, k, rail)] for the level check at phase p's end."""
    spec = CELLS[cell]
    sides = check_sides(cell)
    vdd = CORNERS[corner].vdd
    phases = our_phases(sides)
    levels = model_levels(cell, phases)
    src = source_levels(phases)
    ports = subckt_ports(netlist, cell)
    local = sim_copy(netlist, work / f"{cell}.spice")
    y = spec.outputs[0]
    lines = [ngspice.header(corner, local, f"chain {cell} {corner}"), f"vdd vdd 0 {vdd}"]
    for r in RAILS:
        lines.append(f"va{r} n0_{r} 0 " + rail_wave(phases, lambda ph, r=r: _rail_high(
            ph["state"][PATH_INPUT], r), vdd))
    side_nodes = {}
    for n in sides:
        for r in RAILS:
            pin = f"{n}_{r}"
            if _rail_high(sides[n], r):
                side_nodes[pin] = f"s_{pin}"
                lines.append(f"v{pin} s_{pin} 0 " + rail_wave(
                    phases, lambda ph, n=n, r=r: _rail_high(ph["state"][n], r), vdd))
            else:
                side_nodes[pin] = "0"

    def nodes(a: str, out: str) -> dict:
        d = dict(side_nodes, VDD="vdd", VSS="0")
        d.update({f"{PATH_INPUT}_{r}": f"{a}_{r}" for r in RAILS})
        d.update({f"{y}_{r}": f"{out}_{r}" for r in RAILS})
        return d

    for k in range(1, STAGES + 1):
        lines.append(instance(f"X{k}", cell, ports, nodes(f"n{k - 1}", f"n{k}")))
        lines.append(instance(f"XS{k}", cell, ports, nodes(f"n{k}", f"os{k}")))
        lines += [f"C{k}{r} n{k}_{r} 0 {WIRE_FF}f" for r in RAILS]
    lines.append(instance(f"X{STAGES + 1}", cell, ports, nodes(f"n{STAGES}", f"o{STAGES + 1}")))
    mid = K.DELAY_TH * vdd
    cross, level = {}, {}
    prev = [dict(T=0, F=0)] + levels
    prev_src = [dict(T=0, F=0)] + src
    for p, ph in enumerate(phases):
        end = phase_end(phases, p, True)
        if ph["wave"]:
            kind, rail = ph["wave"]
            if [r for r in RAILS if src[p][r] != prev_src[p][r]] != [rail]:
                raise ChainError(f"{cell}: phase {p} changes the path input's rails "
                                 f"{prev_src[p]} -> {src[p]}, not only {rail}")
            changed = [r for r in RAILS if levels[p][r] != prev[p][r]]
            if kind == "eval" and changed != [rail] or kind == "null" and changed not in ([], [rail]):
                raise ChainError(f"{cell}: in the {kind} wave of rail {rail} the model changes "
                                 f"the output rails {changed}")
            nodes_meas = range(STAGES + 1) if changed else ()
            for k in nodes_meas:
                name = f"c{p}n{k}"
                way = "RISE" if kind == "eval" else "FALL"
                lines.append(f".meas tran {name} WHEN v(n{k}_{rail})={mid:.6g} {way}=1 "
                             f"TD={ph['t']:.6g}n")
                cross[(p, k)] = name
        for k in range(1, STAGES + 1):
            for r in RAILS:
                name = f"l{p}n{k}{r.lower()}"
                lines.append(f".meas tran {name} FIND v(n{k}_{r}) AT={end - LEVEL_LEAD_NS:.6g}n")
                level[(p, k, r)] = name
    stop = stop_ns(phases, True)
    lines += [f".tran {K.TSTEP_NS}n {stop:.6g}n 0 {K.TMAX_NS}n", ".end", ""]
    return "\n".join(lines), dict(phases=phases, levels=levels, cross=cross, level=level,
                                  vdd=vdd, stop=stop, ours=True)


def kit_deck(kit: str, netlist: Path, corner: str, work: Path) -> tuple[str, dict]:
    """(the deck, its plan) of a kit cell's chain: "cross"[(p, k)] the crossing of node k in
    phase p (its direction edge()), "level"[(p, k)] the level check at phase p's end."""
    kc = check_kit_sides(kit)
    vdd = CORNERS[corner].vdd
    phases = kit_phases()
    ports = subckt_ports(netlist, kit)
    local = sim_copy(netlist, work / f"{kit}.spice")
    lines = [ngspice.header(corner, local, f"chain {kit} {corner}"), f"vdd vdd 0 {vdd}",
             f"vhi vhi 0 {vdd}",
             "va n0 0 " + rail_wave(phases, lambda ph: ph["value"], vdd)]
    fixed = {n: ("vhi" if v else "0") for n, v in kc.sides.items()}

    def nodes(a: str, out: str) -> dict:
        return dict(fixed, VDD="vdd", VSS="0", **{kc.path: a, kc.out: out})

    for k in range(1, STAGES + 1):
        lines.append(instance(f"X{k}", kit, ports, nodes(f"n{k - 1}", f"n{k}")))
        lines.append(instance(f"XS{k}", kit, ports, nodes(f"n{k}", f"os{k}")))
        lines.append(f"C{k} n{k} 0 {WIRE_FF}f")
    lines.append(instance(f"X{STAGES + 1}", kit, ports, nodes(f"n{STAGES}", f"o{STAGES + 1}")))
    mid = K.DELAY_TH * vdd
    cross, level = {}, {}
    for p, ph in enumerate(phases):
        end = phase_end(phases, p, False)
        for k in range(STAGES + 1):
            name = f"c{p}n{k}"
            way = edge(k, ph["value"], kc.inverting).upper()
            lines.append(f".meas tran {name} WHEN v(n{k})={mid:.6g} {way}=1 TD={ph['t']:.6g}n")
            cross[(p, k)] = name
            if k:
                name = f"l{p}n{k}"
                lines.append(f".meas tran {name} FIND v(n{k}) AT={end - LEVEL_LEAD_NS:.6g}n")
                level[(p, k)] = name
    stop = stop_ns(phases, False)
    lines += [f".tran {K.TSTEP_NS}n {stop:.6g}n 0 {K.TMAX_NS}n", ".end", ""]
    return "\n".join(lines), dict(phases=phases, cross=cross, level=level, vdd=vdd, stop=stop,
                                  inverting=kc.inverting, ours=False)


# --- measurements -> per-stage delays ---------------------------------------------------------
def _check_level(v: float, want: int, vdd: float, where: str) -> None:
    ok = v > K.FUNC_HIGH * vdd if want else v < K.FUNC_LOW * vdd
    if not ok:
        raise ChainError(f"{where}: {v:.3f} V, not {'high' if want else 'low'} "
                         f"({'above' if want else 'below'} {(K.FUNC_HIGH if want else K.FUNC_LOW) * vdd:.3f} V)")


def crossings(vals, plan: dict, p: int, where: str) -> list[float]:
    """Node 0..STAGES's crossing times (s) in phase p, each checked inside the phase's
    window and later than the node before it."""
    phases = plan["phases"]
    t0, t1 = phases[p]["t"] * 1e-9, phase_end(phases, p, plan["ours"]) * 1e-9
    out = []
    for k in range(STAGES + 1):
        t = ngspice.need(vals, plan["cross"][(p, k)], f"{where} phase {p} node {k}")
        if not t0 <= t < t1:
            raise ChainError(f"{where}: node {k} crosses at {t * 1e9:.4f} ns, outside phase {p}'s "
                             f"window {t0 * 1e9:.3f} .. {t1 * 1e9:.3f} ns")
        if out and t <= out[-1]:
            raise ChainError(f"{where}: node {k} crosses at {t * 1e9:.4f} ns, not after node "
                             f"{k - 1} ({out[-1] * 1e9:.4f} ns)")
        out.append(t)
    return out


def stage_delays(times: list[float]) -> list[float]:
    """Per stage 1..STAGES the delay (ps) between its input's and its output's crossings."""
    if len(times) != STAGES + 1:
        raise ChainError(f"{len(times)} crossing times, not {STAGES + 1} (source and {STAGES} stages)")
    return [round((b - a) * 1e12, 3) for a, b in zip(times, times[1:])]


def mean_stages(delays, what: str) -> float:
    """The mean (ps) over MEAN_STAGES of per-stage delays; an error if any of the STAGES
    stages has no delay (a positive number)."""
    if not isinstance(delays, list) or len(delays) != STAGES:
        raise ChainError(f"{what}: {delays!r} is not {STAGES} stage delays")
    bad = [k for k, d in enumerate(delays, 1)
           if isinstance(d, bool) or not isinstance(d, (int, float)) or not d > 0]
    if bad:
        raise ChainError(f"{what}: stage(s) {bad} have no delay measured ({delays!r})")
    return round(fmean(delays[k - 1] for k in MEAN_STAGES), 3)


def our_figures(stages: dict, null_holds: dict | None = None) -> dict:
    """Our chain's figures from its per-stage delays {"eval": {rail: [ps]}, "null": {rail:
    [ps] or None}}: eval_ps per rail and eval_worst_ps (the larger), null_ps per rail (None for
    a rail in null_holds: it does not null along the chain) and null_worst_ps (the larger of
    the rails that do)."""
    null_holds = null_holds or {}
    try:
        ev, nu = stages["eval"], stages["null"]
        ev_ps = {r: mean_stages(ev[r], f"evaluation {r}") for r in RAILS}
        nu_ps = {}
        for r in RAILS:
            if r in null_holds:
                if nu[r] is not None:
                    raise ChainError(f"null {r}: delays given for a rail that holds")
                nu_ps[r] = None
            else:
                nu_ps[r] = mean_stages(nu[r], f"null {r}")
    except (KeyError, TypeError) as e:
        raise ChainError(f"stage delays malformed: {e!r} in {stages!r}") from None
    nulls = [v for v in nu_ps.values() if v is not None]
    if not nulls:
        raise ChainError("no rail nulls along the chain")
    return {"eval_ps": ev_ps, "eval_worst_ps": max(ev_ps.values()),
            "null_ps": nu_ps, "null_worst_ps": max(nulls)}


def kit_stages(delays_by_phase: list[list[float]], inverting: bool) -> dict:
    """A kit chain's per-stage delays by output edge: {"rise": [ps per stage], "fall": [...]}
    from the stage delays of phase 0 (the path input rising) and phase 1 (falling)."""
    out = {"rise": [None] * STAGES, "fall": [None] * STAGES}
    for (value, delays) in zip((1, 0), delays_by_phase):
        for k in range(1, STAGES + 1):
            e = edge(k, value, inverting)
            if out[e][k - 1] is not None:
                raise ChainError(f"stage {k}: two {e} delays")
            out[e][k - 1] = delays[k - 1]
    return out


def kit_figures(stages: dict) -> dict:
    try:
        rise = mean_stages(stages["rise"], "rise")
        fall = mean_stages(stages["fall"], "fall")
    except (KeyError, TypeError) as e:
        raise ChainError(f"stage delays malformed: {e!r} in {stages!r}") from None
    return {"rise_ps": rise, "fall_ps": fall, "worst_ps": max(rise, fall)}


def null_holds(cell: str) -> dict[str, str]:
    """{rail: why} for each output rail of our cell that does not null when its path input
    rail does, the side inputs held valid (the switch-level model's answer)."""
    spec = CELLS[cell]
    phases = our_phases(check_sides(cell))
    levels = model_levels(cell, phases)
    out = {}
    for p, ph in enumerate(phases):
        if ph["wave"] and ph["wave"][0] == "null":
            r = ph["wave"][1]
            if levels[p][r]:
                from asdlib.networks import null_inputs
                y = spec.outputs[0]
                by = ", ".join(null_inputs(spec, f"{y}_{r}"))
                out[r] = (f"{y}_{r} precharges when {by} goes null (its precharge pair), a side "
                          f"input here: with {PATH_INPUT} alone null it holds, and it nulls with "
                          f"the side inputs in every stage at once")
    return out


def run_ours(cell: str, corner: str, netlist: Path | None = None, root: Path = RUNS) -> dict:
    """Our cell's chain at `corner`: {"stages": {"eval": {rail: [ps]}, "null": {rail: [ps] or
    None}}, "null_holds": {rail: why}, and our_figures()}."""
    netlist = Path(netlist) if netlist else default_netlist(cell)
    work = Path(root) / corner / cell
    deck, plan = our_deck(cell, netlist, corner, work)
    where = f"chain {cell} {corner}"
    vals = ngspice.run(deck, work, "chain")
    for (p, k, r), name in plan["level"].items():
        v = ngspice.need(vals, name, where)
        _check_level(v, plan["levels"][p][r], plan["vdd"],
                     f"{where}: stage {k} {r} rail at the end of phase {p}")
    holds = null_holds(cell)
    stages = {"eval": {}, "null": {}}
    for p, ph in enumerate(plan["phases"]):
        if not ph["wave"]:
            continue
        kind, rail = ph["wave"]
        if kind == "null" and rail in holds:
            if (p, 0) in plan["cross"]:
                raise ChainError(f"{where}: rail {rail} measured although it holds")
            stages[kind][rail] = None
            continue
        stages[kind][rail] = stage_delays(crossings(vals, plan, p, where))
    return {"stages": stages, "null_holds": holds, **our_figures(stages, holds)}


def kit_netlist(kit: str) -> Path:
    p = KIT_PEX_DIR / f"{kit}.spice"
    if not p.is_file():
        raise ChainError(f"{p} does not exist: run `make {p.relative_to(ROOT)}` (asdlib.chain.kit)")
    return p


def run_kit(kit: str, corner: str, netlist: Path | None = None, root: Path = RUNS) -> dict:
    """A kit cell's chain at `corner`: {"stages": {"rise": [ps], "fall": [ps]}, and
    kit_figures()}."""
    netlist = Path(netlist) if netlist else kit_netlist(kit)
    work = Path(root) / corner / kit
    deck, plan = kit_deck(kit, netlist, corner, work)
    where = f"chain {kit} {corner}"
    vals = ngspice.run(deck, work, "chain")
    for (p, k), name in plan["level"].items():
        want = edge(k, plan["phases"][p]["value"], plan["inverting"]) == "rise"
        _check_level(ngspice.need(vals, name, where), int(want), plan["vdd"],
                     f"{where}: stage {k} at the end of phase {p}")
    delays = [stage_delays(crossings(vals, plan, p, where)) for p in range(len(plan["phases"]))]
    stages = kit_stages(delays, plan["inverting"])
    return {"stages": stages, **kit_figures(stages)}
