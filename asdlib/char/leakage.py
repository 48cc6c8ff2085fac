"""Per-state leakage (pW) of a cell at one corner, from its netlist (the extracted
build/pex/<cell>.spice, or any netlist holding the cell's .subckt): the numbers the Liberty's
leakage_power groups (and their mean, cell_leakage_power) carry.

Definition: the leakage of a state is the VDD supply power in the DC state reached by the
transition into that state, with each storage node held at the rail level it holds after the
transition. A storage node is a net that gates a device and, in that state, has no conducting
path (through devices that are on) to a supply or to a driven pin (an input pin: its source
drives it; an output pin is driven only by the cell itself, though no output of the
extracted cells floats in any Liberty state). Its level is charge the
transition left there (a dynamic node precharged while its network is now off), so the DC
state holds it at that rail rather than letting a solver, or tens of ns of drift, set it.
A floating net that gates nothing (the node between two off series devices) is not held: its
DC level is a real balance of leakage currents (the stack effect). A static cell has no
storage node in any state, and its number is the plain DC operating point of the state.

How, in two ngspice runs per cell and corner, each with one instance per state written flat
(the .subckt body, node names prefixed per instance and sanitised), so every net is readable:
  1. a transient that makes the transition as the other benches do (asdlib.char.bench): a
     dynamic cell (ASDDL, DCVS domino) precharged with its inputs null, then the state; a
     holding cell's latch steered by .nodeset to the outputs the state forces. Every net's
     level is read at READ_NS, an edge's settling time after the state is applied.
  2. from those levels: a device is on when its gate is on the conducting side of VDD/2
     (nmos above, pmos below); nets joined by on devices form groups; a group without a
     supply or an input pin floats; each floating net that gates a device is clamped by an
     ideal source at the rail its level rounds to. A gating net the transition leaves within
     AMBIGUOUS of VDD/2 is no logic level: an error, not a guess.
  3. a DC operating point (.op) with the clamps in place (a holding cell again steered by
     .nodeset); leakage = -I(VDD) x VDD. A DC state whose gating nets do not sit on the side
     of VDD/2 the transition left them on is not the state reached by the transition, and a
     negative number is not a leakage: both are an error (SimError) naming the cell, corner
     and state, never a value.
Netlist: MOS devices (X or M lines of the kit's sg13_lv_nmos / sg13_lv_pmos, d g s b), R
(the extraction's parasitic resistors, which split a net into sub-nodes such as A_F.t0 or
VDD.n5: sub-nodes joined by resistors are one net) and C lines.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from asdlib.cells import CELLS
from asdlib.char import config as K
from asdlib.char import ngspice
from asdlib.char.bench import HOLD_INIT_NS, RUNS, _levels_nodes, _nodes, _side_source
from asdlib.char.dualrail import forced, rail_levels
from asdlib.char.netlist import NetlistError, _logical_lines, sim_copy
from asdlib.corners import CORNERS
from asdlib.netlist import MODELS

# Times of the transient that makes the transitions (ns). A dynamic cell's inputs are null
# until HOLD_INIT_NS / 2 and reach the state at STATE_NS (bench._side_source's ramp); a static
# cell's inputs are at the state from t = 0.
STATE_NS = HOLD_INIT_NS * 0.7
# The levels are read K.SETTLE_NS later: the time every bench allows an output edge to settle
# (so the state's edges, their charge sharing and coupling are done), and short beside the
# drift of a storage node by leakage, whose evaluated value is signed off to hold for
# K.HOLD_MIN_NS (100 ns). Only the side of VDD / 2 a level is on is used.
READ_NS = STATE_NS + K.SETTLE_NS
# a gating net read closer to VDD / 2 than this (fraction of VDD) is no logic level: the
# device it gates is neither on nor off, and the state is an error, not a number (the
# extracted cells' gating nets are all at least 0.4 VDD away at tt)
AMBIGUOUS = 0.1
SUPPLIES = ("VDD", "VSS")
NUMDGT = 10                  # digits ngspice prints the DC results with


# --------------------------------------------------------------------------- netlist
@dataclass(frozen=True)
class Device:
    card: str                # element name as written (X0, M3, ...)
    model: str               # sg13_lv_nmos | sg13_lv_pmos
    d: str
    g: str
    s: str
    b: str
    rest: tuple[str, ...]    # parameters, as written

    @property
    def kind(self) -> str:
        return MODELS[self.model]


@dataclass(frozen=True)
class Passive:
    card: str                # R... or C...
    a: str
    b: str
    rest: tuple[str, ...]


@dataclass
class CellNet:
    """One .subckt: devices, resistors / capacitors and its nets (sub-nodes joined by R)."""
    name: str
    ports: list[str]
    devices: list[Device]
    passives: list[Passive]
    net_of: dict[str, str] = field(default_factory=dict)     # every node -> its net

    @property
    def nets(self) -> list[str]:
        return sorted(set(self.net_of.values()))

    @property
    def gates(self) -> set[str]:
        """Nets that gate at least one device."""
        return {self.net_of[d.g] for d in self.devices}

    def node_of(self, net: str) -> str:
        """The sub-node a net is read and clamped at: the port itself, or its first sub-node."""
        if self.net_of.get(net) == net:
            return net
        return min(n for n, m in self.net_of.items() if m == net)


class _Union:
    def __init__(self):
        self.up = {}

    def find(self, x):
        self.up.setdefault(x, x)
        while self.up[x] != x:
            self.up[x] = self.up[self.up[x]]
            x = self.up[x]
        return x

    def join(self, a, b):
        self.up[self.find(a)] = self.find(b)


def read_cell(path: Path, cell: str) -> CellNet:
    """The .subckt `cell` of the netlist at path, its nets found (NetlistError if missing, or
    if it holds an element other than a kit MOS device, R or C)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    body, ports, inside = [], None, False
    for line in _logical_lines(path.read_text()):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            if inside:
                ports = [t for t in tok[2:] if "=" not in t]
            continue
        if key == ".ends":
            if inside:
                break
            continue
        if inside:
            body.append(tok)
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    cn = CellNet(cell, ports, [], [])
    for tok in body:
        c = tok[0][0].lower()
        if c in "xm" and len(tok) >= 6 and tok[5] in MODELS:
            cn.devices.append(Device(tok[0], tok[5], *tok[1:5], tuple(tok[6:])))
        elif c in "rc" and len(tok) >= 4:
            cn.passives.append(Passive(tok[0], tok[1], tok[2], tuple(tok[3:])))
        else:
            raise NetlistError(f"{path}: {cell}: element {' '.join(tok[:6])} is not a kit MOS "
                               "device, R or C")
    missing = [s for s in SUPPLIES if s not in ports]
    if missing:
        raise NetlistError(f"{path}: .subckt {cell} lacks supply ports {missing}")
    u = _Union()
    nodes = set(ports)
    for d in cn.devices:
        nodes.update((d.d, d.g, d.s, d.b))
    for p in cn.passives:
        nodes.update((p.a, p.b))
        if p.card[0].lower() == "r":
            u.join(p.a, p.b)
    groups = {}
    for n in nodes:
        groups.setdefault(u.find(n), []).append(n)
    taken = set()
    for members in sorted((sorted(m) for m in groups.values()), key=lambda m: (
            not any(n in ports for n in m), m[0])):    # ports first: they keep their names
        inport = [n for n in members if n in ports]
        if len(inport) > 1:
            raise NetlistError(f"{path}: {cell}: ports {inport} are one net")
        bases = {n.split(".")[0] for n in members}
        name = inport[0] if inport else (bases.pop() if len(bases) == 1 else members[0])
        if name in taken or (name in nodes and name not in members):
            name = members[0]             # two nets of one base name (or a node's name)
        taken.add(name)
        cn.net_of.update({n: name for n in members})
    return cn


# --------------------------------------------------------------------------- decks
def _flat_names(cn: CellNet, k: int, external: dict[str, str]) -> dict[str, str]:
    """Deck node of every node of instance k: a port -> external[port]; any other node ->
    s<k>_<name> with every character ngspice could misread made '_' (unique, case-blind)."""
    out, used = {}, set()
    for n in sorted(cn.net_of):
        if n in external:
            out[n] = external[n]
            continue
        s = base = f"s{k}_" + re.sub(r"[^A-Za-z0-9_]", "_", n)
        i = 1
        while s.lower() in used:
            s, i = f"{base}_{i}", i + 1
        used.add(s.lower())
        out[n] = s
    return out


def _flat(cn: CellNet, k: int, names: dict[str, str]) -> list[str]:
    """The .subckt body as instance k's element lines on the nodes `names`."""
    lines = [f"x{k}_{d.card} {names[d.d]} {names[d.g]} {names[d.s]} {names[d.b]} {d.model} "
             + " ".join(d.rest) for d in cn.devices]
    lines += [f"{p.card[0].lower()}{k}_{p.card} {names[p.a]} {names[p.b]} " + " ".join(p.rest)
              for p in cn.passives]
    return lines


@dataclass
class _Inst:
    """One state's instance: its deck nodes and what is read of it."""
    names: dict[str, str]            # node -> deck node
    nodeset: str                     # '' or a .nodeset line (a holding cell's latch)
    known: dict[str, float]          # net -> level fixed by a source (supplies, input pins)
    read: list[str]                  # nets whose level is simulated (in CellNet.nets order)


def _instances(spec, cn: CellNet, states: list[dict], vdd: float) -> list[_Inst]:
    if set(cn.ports) != set(spec.ports):
        raise NetlistError(f"{cn.name}: netlist ports {cn.ports} are not the cell's {spec.ports}")
    out = []
    for k, st in enumerate(states):
        nodes = _nodes(spec, k, _levels_nodes(spec, st))
        nodes["VDD"] = f"vdd{k}"
        nodeset = ""
        if spec.reset == "hold":   # a latch's state: steered to the outputs the state forces
            f = forced(spec, st)
            nodeset = ".nodeset " + " ".join(
                f"v({nodes[f'{y}_{r}']})={vdd * f[y]['TF'.index(r)]:g}"
                for y in spec.outputs for r in "TF")
        known = {"VDD": vdd, "VSS": 0.0}
        known.update({p: vdd * lv for p, lv in rail_levels(spec, st).items()})
        out.append(_Inst(_flat_names(cn, k, {p: nodes[p] for p in cn.ports}), nodeset, known,
                         [n for n in cn.nets if n not in known]))
    return out


def _when(spec, state) -> str:
    return "&".join(p if v else f"!{p}" for p, v in rail_levels(spec, state).items())


def _prepare(cell, netlist, corner, work):
    spec, vdd = CELLS[cell], CORNERS[corner].vdd
    cn = read_cell(netlist, cell)
    local = sim_copy(netlist, Path(work) / f"{cell}.spice")   # the deck's include (unused
    return spec, vdd, cn, local                              # .subckt): the run is self-contained


def transition_levels(cell: str, netlist: str, corner: str, states: list[dict],
                      root=RUNS) -> list[dict[str, float]]:
    """{net: V} of every net of the cell in each state, READ_NS into the transient that makes
    the transition into it (input pins and supplies at their sources' levels)."""
    work = Path(root) / corner / cell / "leakage"
    spec, vdd, cn, local = _prepare(cell, netlist, corner, work)
    insts = _instances(spec, cn, states, vdd)
    lines = [ngspice.header(corner, local, f"{cell} {corner} leakage: transitions"),
             f"vhi vhi 0 {vdd}"]
    if spec.style in ("asdd", "dcvs"):        # precharged with the inputs null, then the state
        lines.append(_side_source(vdd))
    meas = []
    for k, inst in enumerate(insts):
        lines += [f"vdd{k} vdd{k} 0 {vdd}"] + _flat(cn, k, inst.names)
        if inst.nodeset:
            lines.append(inst.nodeset)
        meas += [f".meas tran v{k}_{i} FIND v({inst.names[cn.node_of(n)]}) AT={READ_NS:g}n"
                 for i, n in enumerate(inst.read)]
    stop = READ_NS + 10 * K.TMAX_NS             # a FIND AT the stop time itself is refused
    lines += meas + [f".tran {K.TSTEP_NS}n {stop:g}n 0 {K.TMAX_NS}n", ".end", ""]
    vals = ngspice.run("\n".join(lines), work, "levels")
    out = []
    for k, (st, inst) in enumerate(zip(states, insts)):
        where = f"{cell} {corner} leakage state {_when(spec, st)}"
        lv = dict(inst.known)
        lv.update({n: ngspice.need(vals, f"v{k}_{i}", where) for i, n in enumerate(inst.read)})
        out.append(lv)
    return out


def storage_nodes(cn: CellNet, levels: dict[str, float], vdd: float,
                  driven: list[str]) -> dict[str, float]:
    """{net: clamp level} of one state: every net that gates a device and has no path through
    on devices to a supply or a driven pin, with the rail (0 or vdd) its level rounds to."""
    half = vdd / 2
    u = _Union()
    for d in cn.devices:
        g = levels[cn.net_of[d.g]]
        if (g > half) if d.kind == "nmos" else (g < half):
            u.join(cn.net_of[d.d], cn.net_of[d.s])
    anchored = {u.find(n) for n in list(SUPPLIES) + list(driven)}
    return {n: (vdd if levels[n] > half else 0.0)
            for n in sorted(cn.gates) if u.find(n) not in anchored}


def state_clamps(cell: str, netlist: str, corner: str, states: list[dict],
                 root=RUNS) -> tuple[list[dict[str, float]], list[dict[str, float]]]:
    """(levels, clamps) per state: transition_levels and the storage_nodes they give."""
    spec, vdd = CELLS[cell], CORNERS[corner].vdd
    cn = read_cell(netlist, cell)
    levels = transition_levels(cell, netlist, corner, states, root)
    return levels, [storage_nodes(cn, lv, vdd, spec.input_pins) for lv in levels]


def dc_power(cell: str, netlist: str, corner: str, states: list[dict],
             clamps: list[dict[str, float]], root=RUNS,
             name="dc") -> tuple[list[float], list[dict[str, float]]]:
    """(VDD power pW, {net: V}) of each state's DC operating point with the nets of
    clamps[k] held at their levels by ideal sources (a holding cell steered by .nodeset)."""
    work = Path(root) / corner / cell / "leakage"
    spec, vdd, cn, local = _prepare(cell, netlist, corner, work)
    insts = _instances(spec, cn, states, vdd)
    lines = [ngspice.header(corner, local, f"{cell} {corner} leakage: DC states"),
             f"vhi vhi 0 {vdd}", f"vside vside 0 {vdd}"]
    ctl = [".control", f"set numdgt={NUMDGT}", "op"]
    for k, (inst, cl) in enumerate(zip(insts, clamps)):
        lines += [f"vdd{k} vdd{k} 0 {vdd}"] + _flat(cn, k, inst.names)
        lines += [f"vc{k}_{i} {inst.names[cn.node_of(n)]} 0 {cl[n]:g}"
                  for i, n in enumerate(sorted(cl))]
        if inst.nodeset:
            lines.append(inst.nodeset)
        ctl += [f"let p{k} = -i(vdd{k}) * {vdd} * 1e12", f"print p{k}"]
        for i, n in enumerate(inst.read):
            ctl += [f"let v{k}_{i} = v({inst.names[cn.node_of(n)]})", f"print v{k}_{i}"]
    lines += ctl + [".endc", ".end", ""]
    vals = ngspice.run("\n".join(lines), work, name)
    power, levels = [], []
    for k, (st, inst) in enumerate(zip(states, insts)):
        where = f"{cell} {corner} leakage state {_when(spec, st)}"
        power.append(ngspice.need(vals, f"p{k}", where))
        lv = dict(inst.known)
        lv.update({n: ngspice.need(vals, f"v{k}_{i}", where) for i, n in enumerate(inst.read)})
        levels.append(lv)
    return power, levels


def leakage(cell: str, netlist: str, corner: str, states: list[dict], root=RUNS) -> list[float]:
    """Leakage (pW) of the cell in each state, by the definition above (same order as states).
    SimError, naming cell, corner and state, where a gating net is left within AMBIGUOUS of
    VDD / 2 by the transition, where the DC state is not the one the transition reached, or
    where the number is negative."""
    spec, vdd = CELLS[cell], CORNERS[corner].vdd
    half = vdd / 2
    cn = read_cell(netlist, cell)
    levels, clamps = state_clamps(cell, netlist, corner, states, root)
    wheres = [f"{cell} {corner} leakage state {_when(spec, st)}" for st in states]
    for where, lv in zip(wheres, levels):
        mid = [n for n in sorted(cn.gates) if abs(lv[n] - half) < AMBIGUOUS * vdd]
        if mid:
            raise ngspice.SimError(f"{where}: gating nets near VDD/2 after the transition: "
                                   + ", ".join(f"{n} {lv[n]:.3f} V" for n in mid[:4]))
    power, dc = dc_power(cell, netlist, corner, states, clamps, root)
    for where, lv, cl, p, d in zip(wheres, levels, clamps, power, dc):
        moved = [n for n in sorted(cn.gates - set(cl)) if (lv[n] > half) != (d[n] > half)]
        if moved:
            raise ngspice.SimError(
                f"{where}: the DC state is not the one the transition reached (gating nets "
                + ", ".join(f"{n} {lv[n]:.3f} -> {d[n]:.3f} V" for n in moved[:4]) + ")")
        if p < 0:
            raise ngspice.SimError(f"{where}: negative leakage {p:.3f} pW (clamped "
                                   f"{sorted(cl) or 'nothing'})")
    return power
