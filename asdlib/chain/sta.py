"""The chain bench's second method: the same 7-stage chains timed by OpenSTA from the committed
Liberty, and the check of the ngspice figures (build/chain/<corner>.json) against them.

The chains (their definition is asdlib.chain's, the one bench.py builds for ngspice): 7 stages of one cell, the path
entering at the cell's first input (A_T / A_F for ours, A or A1 for the kit's); stage k's
output (Y_T and Y_F; the kit's X or Y) drives stage k+1's path input, the path input of one
side copy (same cell, outputs open) and 3 fF per output net (set_load on the net, added to the
pin loads); stage 7 is loaded the same way by an 8th copy, its side copy and 3 fF. The other
inputs hold their non-controlling values (asdlib.chain.check_sides / check_kit_sides), as ports under
set_case_analysis; a dual-rail value 1 is T high, F low. The path input port gets a virtual
clock's input delay 0 and the input transition of spec.toml [sdc] (stage 1 only; the figures
start at stage 2).

Figures, each the mean over stages 2..6 of the stage delay (the output's arrival minus the
previous stage output's, both 50 %), in ps:
- ours: eval_ps {T, F} (that rail rising: A_T -> Y_T, A_F -> Y_F; our cells are non-inverting
  per rail), eval_worst_ps = the larger; null_ps {T, F} (the same rail falling), null_worst_ps;
- the kit: rise_ps, fall_ps (the output's edge; an inverting cell alternates edges along the
  chain, and each stage's rise and fall come from the two paths), worst_ps = the larger.
Our cells: those of the Makefile's CELLS that asdlib.chain.chained_cells chains; the kit's:
asdlib.chain.KIT_CHAINS.

How OpenSTA (`sta`, one run per corner and side, ours with our Liberty only and the kit's with
the kit's only) is read: for every chain and output rail, `report_path -max` to stage 7's
output pin, rise and fall. Each path must be exactly the chain: the clock and input-delay rows,
the path input port, then stage 1..7's input and output pins in order, on one rail, each
stage's output edge following the cell's sense (ours and the non-inverting kit cells: the
input's edge; the inverting: the other), every time the previous plus the row's delay, every
stage output loaded above the 3 fF. Any other line in the output (a warning, an error, a path
missing or cut short), `sta` failing or a marker missing is a StaChainError; nothing is
skipped.

A rail of ours that A's null does not reach has no null figure (None, as in the ngspice JSON):
an ASDDL rail whose precharge pair is a side input (asdlib.networks.null_inputs) keeps its
value when A returns to null; OpenSTA must then find no fall path to it, and does (every asdd_
cell's Y_F).

The check (--check DIR): every chain of this list must be in DIR/<corner>.json with every
figure and stage list of its kind, each a positive number (or None for a holding rail), and
no other chain. Rows, each failing on its own (exit 1):
- each figure's, and each stage's of FIGURE_STAGES, ratio sta/spice in BAND;
- the kit's chains: (sta/spice of the rise) / (sta/spice of the fall) in BALANCE;
- each JSON figure the mean of its stages 2..6, each worst the larger of its two (within
  CONSISTENCY_TOL_PS: the JSON's rounding);
- a rail one method finds holding and the other times.
A structural fault (file missing or garbled, of another corner, a chain, figure or stage
list missing, extra or not a number, a wrong kind) is a ChainCheckError.

Measured agreement sta/spice (build/chain/<corner>.json of `make chain`, the 12 chains of ours
and 8 of the kit's, every figure and every stage 2..6):
                          tt              ss
  ours, eval          0.904 .. 1.070  0.887 .. 1.061
  ours, null          0.953 .. 1.283  0.944 .. 1.259
  kit, rise and fall  0.712 .. 1.081  0.708 .. 1.082
  kit, balance        0.914 .. 1.141  0.908 .. 1.150
Ours agree to a few % (the Liberty is characterised from the same extracted netlists with the
same simulator), except the ASDDL null (asdd_or2_1, asdd_ao21_1, asdd_facarry_1: 1.15-1.28),
where the Liberty's entry is the worst over the side inputs' states and the chain holds one.
The kit's Liberty is 10-29 % faster than the kit's extracted cells in the same simulator in six
of its eight chains (nand2_1 the furthest; xor2_1 and xnor2_1 within 8 % either way), as
expected where the MOS models' pre_layout estimate adds to the extracted parasitics (both sides
are simulated so) and the kit's pin capacitances are below the charge a pin draws.

BAND = [0.68, 1.34] (spec.toml [signoff] chain_sta_band): it holds every measured ratio with
4-5 % to spare at each end, and its ends are less than 2x apart (1.97), so any figure that
passes fails when doubled or halved (on the real JSON: every figure of every chain, both
corners). An eval figure given for a null one (or back) leaves it: ours' null and eval differ
by 1.9x or more. A worst figure taken as the minimum fails the worst == max row wherever T and
F differ by more than the JSON's rounding. The kit's rise and fall differ by 3-43 % only, too
little for BAND: BALANCE = [0.85, 1.20] (chain_sta_balance; measured 0.908 .. 1.150) catches them swapped, which
moves the balance by the square of rise / fall: in 6 of the 8 kit chains at both corners, all
but a21o_1 and a21oi_1, whose edges differ by 3-5 %.

CLI: python -m asdlib.chain.sta [--corner tt|ss] [--check build/chain] [--cells ...]
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib.cells import CELLS
from asdlib.corners import CI_CORNERS, CORNERS
from asdlib.networks import null_inputs
from asdlib.spec import SPEC
from asdlib.chain import (KIT_CHAINS, MEAN_STAGES, STAGES, WIRE_FF, ChainError, chained_cells,
                          check_kit_sides, check_sides)

FIGURE_STAGES = MEAN_STAGES     # the figures: mean over stages 2..6
LOAD_PF = WIRE_FF / 1000        # wire load per stage output net (each rail), pF
INPUT_TRANSITION_NS = SPEC["sdc"]["input_transition_ns"]   # on the path input, stage 1 only
DIGITS = 5                      # report digits (ns): 0.01 ps
KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"     # under $PDK_ROOT (as block_sta)
OUT_DIR = BUILD / "chain_sta"   # <corner>.json, and <corner>/{ours,kit}/: netlist, script, log
SPICE_DIR = BUILD / "chain"     # the ngspice bench's <corner>.json

# sta / spice must lie in this band, every figure (see the module doc; spec.toml [signoff])
BAND = tuple(SPEC["signoff"]["chain_sta_band"])
# the kit's chains: (sta/spice of the rise) / (sta/spice of the fall) in this band
BALANCE = tuple(SPEC["signoff"]["chain_sta_balance"])
CONSISTENCY_TOL_PS = 0.05       # a JSON figure vs. the mean of its stages, a worst vs. the
                                # larger of its two (their rounding)

class StaChainError(RuntimeError):
    """OpenSTA failed, or its output is not the chain paths it was asked for."""


class ChainCheckError(RuntimeError):
    """The ngspice figures cannot be checked: a file, chain or figure missing or garbled."""


# --- the chains -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Chain:
    cell: str
    kind: str                       # "ours" or "kit"
    inputs: tuple                   # every input pin of the cell, in order
    path_in: tuple                  # the path input's pins: (A_T, A_F) or (A,)
    outs: tuple                     # the output pins, rail by rail: (Y_T, Y_F) or (X,)
    ties: dict = field(hash=False)  # pin -> 0/1, every other input pin
    inverting: bool = False
    null_rails: tuple = ("T", "F")  # ours: the rails whose null (fall) follows A's

    def edges(self, lab: str) -> tuple:
        """The output edges timed on a rail: a rail of ours that A's null does not reach
        has its evaluation (rise) only."""
        return ("rise", "fall") if self.kind == "kit" or lab in self.null_rails else ("rise",)

    @property
    def rails(self) -> tuple:
        """(label, path input pin, output pin) per rail: ("T", A_T, Y_T), ... or ("", A, X)."""
        if self.kind == "ours":
            return tuple((p[-1], p, o) for p, o in zip(self.path_in, self.outs))
        return (("", self.path_in[0], self.outs[0]),)

    def port(self, pin: str) -> str:
        return f"{self.cell}__{pin}"

    def inst(self, k: int, side: bool = False) -> str:
        return f"{self.cell}__{'x' if side else 's'}{k}"

    def net(self, k: int, pin: str) -> str:
        return f"{self.cell}__n{k}_{pin}"


def ours_chain(cell: str) -> Chain:
    if cell not in CELLS:
        raise ValueError(f"{cell}: not in asdlib.cells")
    spec = CELLS[cell]
    try:
        ties = check_sides(cell)        # asdlib.chain's side values, checked non-controlling
    except ChainError as e:
        raise ValueError(str(e)) from None
    if spec.extra_inputs or spec.outputs != ("Y",) or spec.single:
        raise ValueError(f"{cell}: ports {spec.inputs} -> {spec.outputs} are not the chain's "
                         f"A + {sorted(ties)} -> Y")
    pins = {}
    for n, v in ties.items():
        t, f = spec.rails(v)
        pins[f"{n}_T"], pins[f"{n}_F"] = t, f
    # an ASDDL rail returns to null when its precharge pair's input does (null_inputs); a
    # rail paired on a held input keeps its value when A returns to null: no null figure
    null = tuple(r for r in "TF" if spec.style != "asdd" or "A" in null_inputs(spec, f"Y_{r}"))
    if "T" not in null:
        raise ValueError(f"{cell}: neither rail returns to null with A")
    return Chain(cell, "ours", tuple(spec.input_pins), ("A_T", "A_F"), ("Y_T", "Y_F"), pins,
                 null_rails=null)


def kit_chain(cell: str) -> Chain:
    if cell not in KIT_CHAINS:
        raise ValueError(f"{cell}: not a kit chain cell ({sorted(KIT_CHAINS)})")
    try:
        k = check_kit_sides(cell)       # the output follows (or inverts) the path input
    except ChainError as e:
        raise ValueError(str(e)) from None
    return Chain(cell, "kit", k.inputs, (k.path,), (k.out,), dict(k.sides), k.inverting)


def our_cells(cells) -> list[str]:
    """The chain cells of ours among `cells` (the Makefile's CELLS), in their order."""
    return list(chained_cells(cells)[0])


def makefile_cells() -> list[str]:
    from asdlib.unmet import makefile_vars
    return makefile_vars("CELLS")["CELLS"].split()


def chains(cells=None) -> dict[str, list[Chain]]:
    """{"ours": [...], "kit": [...]}: ours from `cells` (default: the Makefile's CELLS)."""
    cells = makefile_cells() if cells is None else cells
    return {"ours": [ours_chain(c) for c in our_cells(cells)],
            "kit": [kit_chain(c) for c in KIT_CHAINS]}


# --- Liberty files --------------------------------------------------------------------------
def liberty(corner: str, side: str) -> Path:
    """Our committed Liberty (lib/) or the kit's, at the corner."""
    c = CORNERS[corner]
    if side == "ours":
        return ROOT / "lib" / f"{c.liberty_name}.lib"
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StaChainError("PDK_ROOT is not set: the kit's Liberty is under it")
    return Path(root) / KIT_LIB_DIR / c.kit_liberty


# --- netlist and script ---------------------------------------------------------------------
MODULE = "chains"


def verilog(chs: list[Chain], module: str = MODULE) -> str:
    """One module holding every chain, each with ports of its own."""
    ports = [ch.port(p) for ch in chs for p in ch.path_in + tuple(ch.ties)]
    L = [f"module {module} ({', '.join(ports)});"]
    L += [f"  input {p};" for p in ports]
    for ch in chs:
        nets = [ch.net(k, o) for k in range(1, STAGES + 1) for o in ch.outs]
        L.append(f"  wire {', '.join(nets)};")
        ties = [f".{p}({ch.port(p)})" for p in ch.ties]

        def cell(name, ins, outs):
            conn = [f".{p}({n})" for p, n in zip(ch.path_in, ins)] + ties
            conn += [f".{o}({n})" for o, n in zip(ch.outs, outs)]
            L.append(f"  {ch.cell} {name} ({', '.join(conn)});")

        opened = [""] * len(ch.outs)
        for k in range(1, STAGES + 2):          # stage k drives net k; 8: the load copy
            ins = ([ch.port(p) for p in ch.path_in] if k == 1
                   else [ch.net(k - 1, o) for o in ch.outs])
            cell(ch.inst(k), ins, [ch.net(k, o) for o in ch.outs] if k <= STAGES else opened)
        for k in range(1, STAGES + 1):          # the side copy on stage k's output
            cell(ch.inst(k, side=True), [ch.net(k, o) for o in ch.outs], opened)
    L.append("endmodule")
    return "\n".join(L) + "\n"


def script(chs: list[Chain], lib: Path, netlist: Path, module: str = MODULE) -> str:
    L = [f"read_liberty {{{lib}}}", f"read_verilog {{{netlist}}}", f"link_design {module}",
         "create_clock -name vclk -period 100"]
    for ch in chs:
        for p, v in ch.ties.items():
            L.append(f"set_case_analysis {v} [get_ports {{{ch.port(p)}}}]")
        ins = " ".join(ch.port(p) for p in ch.path_in)
        L.append(f"set_input_delay 0 -clock vclk [get_ports {{{ins}}}]")
        L.append(f"set_input_transition {INPUT_TRANSITION_NS} [get_ports {{{ins}}}]")
        nets = " ".join(ch.net(k, o) for k in range(1, STAGES + 1) for o in ch.outs)
        L.append(f"set_load {LOAD_PF} [get_nets {{{nets}}}]")
    L.append("sta::find_timing 1")
    for ch in chs:
        for _, _, o in ch.rails:
            for rf in ("rise", "fall"):
                pin = f"{ch.inst(STAGES)}/{o}"
                L.append(f'puts "PATH {ch.cell} {o} {rf}"')
                L.append(f"report_path -max -digits {DIGITS} -fields {{input_pin cap}} "
                         f"{{{pin}}} {rf}")
    L.append('puts "CHAIN_STA_DONE"')
    return "\n".join(L) + "\n"


# --- reading the output ---------------------------------------------------------------------
_NUM = r"(-?\d+\.\d+)"
_HEADER = re.compile(r"^\s+Cap\s+Delay\s+Time\s+Description\s*$")
_RULE = re.compile(r"^-{20,}$")
_MARK = re.compile(r"^PATH (\S+) (\S+) (rise|fall)$")
_ROW = re.compile(r"^(?:\s*" + _NUM + r")?\s+" + _NUM + r"\s+" + _NUM + r" ([v^ ]) (.*\S)\s*$")
_EDGE = {"^": "rise", "v": "fall"}
_OTHER = {"rise": "fall", "fall": "rise"}


def sections(out: str) -> dict[tuple, list[str]]:
    """{(cell, pin, rf): the path report's lines}; a line before the first marker, a marker
    twice or the end marker missing (or not last) is a StaChainError."""
    lines = out.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1] != "CHAIN_STA_DONE":
        raise StaChainError("sta output: it does not end with CHAIN_STA_DONE (the script "
                            f"stopped early):\n{out[-2000:]}")
    lines.pop()
    sec, key = {}, None
    for line in lines:
        m = _MARK.match(line)
        if m:
            key = m.groups()
            if key in sec:
                raise StaChainError(f"sta output: marker {line!r} twice")
            sec[key] = []
        elif key is None:
            raise StaChainError(f"sta output: a line before the first path: {line!r}")
        else:
            sec[key].append(line)
    return sec


def path_rows(ch: Chain, pin: str, rf: str, lines: list[str]) -> list[tuple]:
    """[(node, edge, arrival ns)] for node 0 (the path input port) and stages 1..7's outputs
    of one reported path; anything but the chain's path as the module doc describes it is a
    StaChainError."""
    where = f"sta path {ch.cell} {pin} {rf}"
    body = [l for l in lines if l.strip()]
    if len(body) < 2 or not _HEADER.match(body[0]) or not _RULE.match(body[1]):
        raise StaChainError(f"{where}: no path report (header and rule) ({len(body)} lines):\n"
                            + "\n".join(body[:20]))
    rows = []
    for l in body[2:]:
        m = _ROW.match(l)
        if not m:
            raise StaChainError(f"{where}: unparsed line {l!r}")
        cap, delay, time, edge, desc = m.groups()
        rows.append((None if cap is None else float(cap), float(delay), float(time),
                     _EDGE.get(edge), desc))
    rail = [(pi, o) for _, pi, o in ch.rails if o == pin]
    if len(rail) != 1:
        raise StaChainError(f"{where}: {pin} is not an output of the chain")
    pin_in = rail[0][0]
    want = [("clock vclk (rise edge)", None), ("clock network delay (ideal)", None),
            ("input external delay", "e"), (f"{ch.port(pin_in)} (in)", "e")]
    for k in range(1, STAGES + 1):
        want += [(f"{ch.inst(k)}/{pin_in} ({ch.cell})", "in"),
                 (f"{ch.inst(k)}/{pin} ({ch.cell})", "out")]
    if [r[4] for r in rows] != [w[0] for w in want]:
        got = "\n".join(r[4] for r in rows)
        raise StaChainError(f"{where}: the path is not the chain's {STAGES} stages on one rail; "
                            f"rows:\n{got}")
    tol = 1.5 * 10 ** -DIGITS
    out, edge, prev = [], None, None
    for (cap, delay, time, e, desc), (_, what) in zip(rows, want):
        if prev is not None and abs(prev + delay - time) > tol:
            raise StaChainError(f"{where}: {desc}: time {time} is not {prev} + {delay}")
        prev = time
        if what is None:
            if e is not None or time != 0.0:
                raise StaChainError(f"{where}: clock row {desc!r} not at 0 without edge")
            continue
        if e is None:
            raise StaChainError(f"{where}: {desc}: no edge")
        if what == "e":
            if edge is not None and e != edge:
                raise StaChainError(f"{where}: {desc}: edge {e}, the input's is {edge}")
            edge = e
            if desc.endswith(" (in)"):
                out.append((0, e, time))        # the path input port: node 0
        elif what == "in":
            if e != edge or delay != 0.0:
                raise StaChainError(f"{where}: {desc}: edge {e} delay {delay}: not the previous "
                                    f"output's {edge} over an ideal wire")
        else:
            want_e = _OTHER[edge] if ch.inverting else edge
            if e != want_e:
                raise StaChainError(f"{where}: {desc}: output edge {e} after input {edge} "
                                    f"({'inverting' if ch.inverting else 'non-inverting'} "
                                    "stage expected)")
            if cap is None or not cap > LOAD_PF:
                raise StaChainError(f"{where}: {desc}: load {cap} pF, not above the "
                                    f"{LOAD_PF} pF wire load (set_load not applied?)")
            edge = e
            out.append((len(out), e, time))
    if out[-1][1] != rf:
        raise StaChainError(f"{where}: the path ends {out[-1][1]}, not {rf}")
    return out


def stage_delays(ch: Chain, sec: dict) -> dict:
    """{(rail label, output edge): {stage: delay ns}} for stages 1..7, from the rise and fall
    paths of each rail (each stage and edge given once: the two paths must agree); a rail of
    ours whose null A does not reach must have no fall path."""
    res = {}
    for lab, _, o in ch.rails:
        for rf in ("rise", "fall"):
            key = (ch.cell, o, rf)
            if key not in sec:
                raise StaChainError(f"sta output: path {ch.cell} {o} {rf} missing")
            if rf not in ch.edges(lab):         # a rail A's null does not reach: no path
                if any(l.strip() for l in sec[key]):
                    raise StaChainError(f"sta path {ch.cell} {o} {rf}: a path where the cell's "
                                        f"rail {lab} keeps its value (A is not its null "
                                        "input):\n" + "\n".join(sec[key][:20]))
                continue
            rows = path_rows(ch, o, rf, sec[key])
            for (k, e, t), (_, _, t0) in zip(rows[1:], rows[:-1]):
                d = res.setdefault((lab, e), {})
                if k in d and abs(d[k] - (t - t0)) > 2.5 * 10 ** -DIGITS:
                    raise StaChainError(f"{ch.cell} {o}: stage {k} {e} is {d[k]} in one path "
                                        f"and {t - t0} in the other")
                d[k] = t - t0
    return res


def figures(ch: Chain, delays: dict) -> dict:
    """The chain's figures (ps, module doc) from stage_delays, laid out as the ngspice bench's
    JSON: the figures, and "stages" (ps per stage 1..7: {"eval": {rail: [..]}, "null": {rail:
    [..] or None}} for ours, None for a rail A's null does not reach; {"rise": [..], "fall":
    [..]} for the kit)."""
    def stages(lab, e):
        d = delays.get((lab, e), {})
        miss = [k for k in range(1, STAGES + 1) if k not in d]
        if miss:
            raise StaChainError(f"{ch.cell} {lab or ''} {e}: stages {miss} not timed")
        return [round(1000 * d[k], 3) for k in range(1, STAGES + 1)]

    def mean(ps):
        return round(sum(ps[k - 1] for k in FIGURE_STAGES) / len(FIGURE_STAGES), 3)

    if ch.kind == "ours":
        ev = {lab: stages(lab, "rise") for lab, _, _ in ch.rails}
        nu = {lab: stages(lab, "fall") if lab in ch.null_rails else None
              for lab, _, _ in ch.rails}
        ev_ps = {r: mean(v) for r, v in ev.items()}
        nu_ps = {r: None if v is None else mean(v) for r, v in nu.items()}
        return {"kind": "ours", "eval_ps": ev_ps, "eval_worst_ps": max(ev_ps.values()),
                "null_ps": nu_ps,
                "null_worst_ps": max(v for v in nu_ps.values() if v is not None),
                "stages": {"eval": ev, "null": nu}}
    st = {"rise": stages("", "rise"), "fall": stages("", "fall")}
    r, f = mean(st["rise"]), mean(st["fall"])
    return {"kind": "kit", "rise_ps": r, "fall_ps": f, "worst_ps": max(r, f), "stages": st}


def parse(out: str, chs: list[Chain]) -> dict:
    """{cell: figures} of every chain from one sta run's output."""
    sec = sections(out)
    want = {(ch.cell, o, rf) for ch in chs for _, _, o in ch.rails for rf in ("rise", "fall")}
    extra = set(sec) - want
    if extra:
        raise StaChainError(f"sta output: paths not asked for: {sorted(extra)}")
    return {ch.cell: figures(ch, stage_delays(ch, sec)) for ch in chs}


def raw(chs: list[Chain], lib: Path, work: Path) -> str:
    """sta's output (stdout and stderr) of the chains' script with the Liberty file `lib`,
    written and run in `work`; sta failing is a StaChainError."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "chains.v").write_text(verilog(chs))
    tcl = work / "chains.tcl"
    tcl.write_text(script(chs, Path(lib).resolve(), (work / "chains.v").resolve()))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl.resolve())],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=work)
    (work / "sta.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or p.stderr.strip():
        raise StaChainError(f"sta failed (rc {p.returncode}; log {work / 'sta.log'}):\n"
                            f"{(p.stdout + p.stderr)[-3000:]}")
    return p.stdout


def run(corner: str, cells=None, libs: dict | None = None, work: Path | None = None) -> dict:
    """{"corner", "chains": {cell: figures}} of every chain at the corner. `libs` replaces
    the Liberty file of a side ({"ours": path, "kit": path}); `work` the run folder."""
    if corner not in CORNERS:
        raise StaChainError(f"unknown corner {corner!r} ({sorted(CORNERS)})")
    res = {}
    work = Path(work) if work else OUT_DIR / corner
    for side, chs in chains(cells).items():
        if not chs:
            raise StaChainError(f"no {side} chain to time")
        lib = Path((libs or {}).get(side) or liberty(corner, side))
        res.update(parse(raw(chs, lib, work / side), chs))
    return {"corner": corner, "method": "OpenSTA, committed Liberty", "chains": res}


# --- the check against the ngspice figures ------------------------------------------------------
@dataclass
class Row:
    chain: str
    figure: str                     # e.g. "eval_ps.T", "eval_ps.T stage 3", "rise_ps"
    sta: float | None               # None: not timed (a rail holding, a consistency row)
    spice: float | None
    ok: bool
    note: str = ""
    value: float | None = None      # a balance row's figure (no sta / spice of its own)

    @property
    def ratio(self) -> float | None:
        """sta / spice (a balance row: the rise's ratio over the fall's)."""
        if self.value is not None:
            return self.value
        return self.sta / self.spice if self.sta is not None and self.spice else None

    def line(self) -> str:
        num = lambda x, w: f"{x:{w}.1f}" if x is not None else f"{'-':>{w}}"   # noqa: E731
        ratio = f"{self.ratio:6.3f}" if self.ratio is not None else f"{'-':>6}"
        return (f"{self.chain:<18} {self.figure:<24} {num(self.sta, 8)} {num(self.spice, 9)} "
                f"{ratio}" + ("" if self.ok else f"  FAIL {self.note}"))


def _number(v, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise ChainCheckError(f"{where}: {v!r} is not a positive number of ps")
    return float(v)


def load_spice(path: Path, corner: str) -> dict:
    """The ngspice bench's JSON; missing, garbled or of another corner: ChainCheckError."""
    path = Path(path)
    if not path.is_file():
        raise ChainCheckError(f"{path}: the ngspice chain figures are missing (`make chain` "
                              "writes them)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ChainCheckError(f"{path}: not JSON ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("chains"), dict):
        raise ChainCheckError(f"{path}: no 'chains' object")
    if data.get("corner") != corner:
        raise ChainCheckError(f"{path}: corner {data.get('corner')!r}, not {corner!r}")
    return data


def _terms(kind: str) -> list[tuple]:
    """(figure key, its stages' path in "stages", worst key) of a kind: ours per rail."""
    if kind == "ours":
        return [(f"{t}_ps.{r}", (t, r), f"{t}_worst_ps") for t in ("eval", "null") for r in "TF"]
    return [(f"{e}_ps", (e,), "worst_ps") for e in ("rise", "fall")]


def _get(d: dict, path: tuple, where: str):
    for k in path:
        if not isinstance(d, dict) or k not in d:
            raise ChainCheckError(f"{where}: {'.'.join(path)} missing")
        d = d[k]
    return d


def compare(sta: dict, spice: dict, band=BAND, balance=BALANCE) -> list[Row]:
    """A Row per figure and per stage (FIGURE_STAGES) of every chain of `sta` (run's result)
    against `spice` (the ngspice bench's JSON): its ratio sta/spice in `band`; and a Row per
    JSON figure that is not the mean of its stages or, for a worst figure, not the larger of
    its two. A rail one method finds nulling along the chain and the other not is a failing
    Row; a missing, extra or malformed chain or figure a ChainCheckError."""
    lo, hi = band
    if sta.get("corner") != spice.get("corner"):
        raise ChainCheckError(f"corners differ: sta {sta.get('corner')!r}, "
                              f"spice {spice.get('corner')!r}")
    s_ch, p_ch = sta["chains"], spice["chains"]
    missing, extra = sorted(set(s_ch) - set(p_ch)), sorted(set(p_ch) - set(s_ch))
    if missing or extra:
        raise ChainCheckError(f"the ngspice chains differ from the STA's: missing {missing}, "
                              f"not timed by STA {extra}")
    rows = []

    def ratio_row(cell, name, a, b):
        ok = lo <= a / b <= hi
        rows.append(Row(cell, name, a, b, ok, "" if ok else
                        f"sta/spice {a / b:.3f} outside [{lo:.3f}, {hi:.3f}]"))

    for cell, s in s_ch.items():
        p, where = p_ch[cell], f"spice {cell}"
        if not isinstance(p, dict) or p.get("kind") != s["kind"]:
            raise ChainCheckError(f"{where}: kind "
                                  f"{p.get('kind') if isinstance(p, dict) else p!r}, "
                                  f"not {s['kind']!r}")
        if not isinstance(p.get("stages"), dict):
            raise ChainCheckError(f"{where}: no per-stage delays ('stages')")
        worst = {}
        for name, spath, wkey in _terms(s["kind"]):
            fpath = tuple(name.split("."))
            a, b = _get(s, fpath, f"sta {cell}"), _get(p, fpath, where)
            sa, sb = _get(s["stages"], spath, f"sta {cell} stages"), \
                _get(p["stages"], spath, f"{where} stages")
            if a is None or b is None or sb is None:     # a rail holding, on either side
                if (b is None) != (sb is None):
                    raise ChainCheckError(f"{where}: {name} is {b!r} but its stages {sb!r}")
                if a is None and b is None:
                    continue
                rows.append(Row(cell, name, a, b, False, (
                    "ngspice times a null along the chain where OpenSTA finds the rail holding "
                    "(no fall path from A)") if a is None else (
                    "ngspice finds the rail holding where OpenSTA times its null from A")))
                continue
            b = _number(b, f"{where} {name}")
            if not isinstance(sb, list) or len(sb) != STAGES:
                raise ChainCheckError(f"{where} stages {'.'.join(spath)}: {sb!r} is not "
                                      f"{STAGES} stage delays")
            ratio_row(cell, name, a, b)
            for k in FIGURE_STAGES:
                ratio_row(cell, f"{name} stage {k}", sa[k - 1],
                          _number(sb[k - 1], f"{where} stages {'.'.join(spath)} [{k}]"))
            m = sum(sb[k - 1] for k in FIGURE_STAGES) / len(FIGURE_STAGES)
            if abs(b - m) > CONSISTENCY_TOL_PS:
                rows.append(Row(cell, f"{name} == mean", None, b, False,
                                f"the JSON's {name} {b} is not the mean of its stages "
                                f"{list(FIGURE_STAGES)} ({m:.3f})"))
            worst.setdefault(wkey, []).append(b)
        for wkey, vals in worst.items():
            a, b = s[wkey], _number(p.get(wkey), f"{where} {wkey}")
            ratio_row(cell, wkey, a, b)
            if abs(b - max(vals)) > CONSISTENCY_TOL_PS:
                rows.append(Row(cell, f"{wkey} == max", None, b, False,
                                f"the JSON's {wkey} {b} is not the larger of its figures "
                                f"({max(vals)})"))
        if s["kind"] == "kit":              # the two edges' agreement, one over the other
            v = (s["rise_ps"] / p["rise_ps"]) / (s["fall_ps"] / p["fall_ps"])
            blo, bhi = balance
            ok = blo <= v <= bhi
            rows.append(Row(cell, "rise/fall balance", None, None, ok, "" if ok else
                            f"(sta/spice of the rise) / (of the fall) {v:.3f} outside "
                            f"[{blo:.3f}, {bhi:.3f}]: an edge swapped?", value=v))
    return rows


def check(corner: str, spice_dir: Path = SPICE_DIR, cells=None, sta: dict | None = None,
          band=BAND, balance=BALANCE) -> list[Row]:
    """Rows of the check at a corner (STA run unless `sta` is given)."""
    spice = load_spice(Path(spice_dir) / f"{corner}.json", corner)
    return compare(sta if sta is not None else run(corner, cells), spice, band, balance)


# --- CLI ----------------------------------------------------------------------------------------
def table(res: dict) -> str:
    L = [f"corner {res['corner']}: per-stage delay, mean of stages 2-6, ps (OpenSTA)",
         f"{'chain':<18} {'eval T':>8} {'eval F':>8} {'null T':>8} {'null F':>8}"
         f" | {'rise':>8} {'fall':>8}"]
    for cell, f in res["chains"].items():
        if f["kind"] == "ours":
            v = [f["eval_ps"].get(r) for r in "TF"] + [f["null_ps"].get(r) for r in "TF"]
            L.append(f"{cell:<18} " + " ".join(f"{x:8.1f}" if x is not None else f"{'-':>8}"
                                                for x in v) + " |")
        else:
            L.append(f"{cell:<18} {'':>8} {'':>8} {'':>8} {'':>8} | "
                     f"{f['rise_ps']:8.1f} {f['fall_ps']:8.1f}")
    return "\n".join(L)


def check_table(rows: list[Row], every: bool = False) -> str:
    """The check's rows: every figure's, and a stage's only where it fails (every: all)."""
    L = [f"{'chain':<18} {'figure':<24} {'sta ps':>8} {'spice ps':>9} {'ratio':>6}"]
    L += [r.line() for r in rows if every or not r.ok or " stage " not in r.figure]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(CORNERS), action="append",
                    help=f"repeatable; default: {' '.join(CI_CORNERS)}")
    ap.add_argument("--check", metavar="DIR", help="compare with DIR/<corner>.json (ngspice)")
    ap.add_argument("--cells", nargs="+", help="our cells (default: the Makefile's CELLS)")
    a = ap.parse_args(argv)
    failed = False
    for corner in a.corner or CI_CORNERS:
        res = run(corner, a.cells)
        OUT_DIR.mkdir(parents=True, exist_ok=True)
        (OUT_DIR / f"{corner}.json").write_text(json.dumps(res, indent=1))
        print(table(res))
        if a.check:
            rows = check(corner, Path(a.check), sta=res)
            bad = [r for r in rows if not r.ok]
            print(check_table(rows))
            print(f"corner {corner}: {len(rows) - len(bad)} of {len(rows)} rows pass (sta/spice "
                  f"in [{BAND[0]:.3f}, {BAND[1]:.3f}], the kit's rise/fall balance in "
                  f"[{BALANCE[0]:.3f}, {BALANCE[1]:.3f}], every figure the mean of its stages, "
                  "every worst the larger)" + (f"; {len(bad)} FAIL" if bad else ""))
            failed |= bool(bad)
        print()
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StaChainError, ChainCheckError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
