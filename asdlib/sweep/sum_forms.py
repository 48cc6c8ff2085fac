"""The two forms of the ASDDL full-adder sum Y = A ^ B ^ C, measured side by side before layout.

From asdlib.networks and the asdd_xor2_1 rows of the sizing tables (sizing/*.csv), makes, per
form, a SPICE .subckt of the schematic (the kit's sg13_lv_nmos / sg13_lv_pmos model
subcircuits as X lines, as build/spice/<cell>.spice writes them; no parasitics):
  * one_stage: per output rail the BDD-derived NMOS network with the rail's precharge-pair input
    at its root (Y_T's pair on A, Y_F's on B; asdlib.networks.rail_networks of a CellSpec of
    style "asdd" made here, not in the catalogue), the series PMOS pair and the output inverter;
  * two_stage: asdd_fasum_1 as the catalogue builds it (asdlib.networks.cell_devices: two
    asdd_xor2_1 stages, W = A ^ B inside, then Y = W ^ C).
Both take the same sizes, by role, from asdd_xor2_1's rows: network NMOS, pair PMOS, inverter
NMOS and PMOS (each role must have one W and L there).

Per form and corner (tt, ss: asdlib.corners) one ngspice run (asdlib.char.ngspice, one
thread) under build/sweep/sum_forms/<corner>/<form>/, one cell instance per case: each of the
8 valid vectors with each input arriving last (24 cases). Every case starts with all inputs
null (the dynamic nodes precharged, the DC state), the other two inputs' rails rise, and after
SETTLE_NS the last input's rail rises; every output rail is loaded with LOADS_PF[MID], every
input edge is a linear ramp of SLEWS_NS[MID] (20-80 %), both from asdlib.char.config. Measured:
  (a) the evaluation delay: the last input's rail through 50 % VDD to the output rail that
      evaluates rising through 50 % VDD; the worst (largest) over the 24 cases and its case;
  (b) the droop of every logic node X that must stay high (the X of a rail that does not
      evaluate, in the two-stage form the inner stage's too): VDD minus its lowest voltage
      over the run, as a fraction of VDD; the worst over the cases and its case and node.
      Beside it, the highest the output rail that stays low rises (fraction of VDD): what
      the droop does to the output (the functional check's glitch limit is FUNC_LOW);
  (c) the transistor counts (network NMOS, pair PMOS, inverter NMOS / PMOS) and the gate
      columns a one-row strip needs at least: one per network NMOS and one per output inverter
      (the pair PMOS stand on the gates of their pair input's NMOS).
The CLI also runs the project's switch-level check on both netlists and says whether each
passes (a form that fails it is named so, with its first error).
A case whose output rail is not low before its last input arrives, not high at the end, or
whose other output rail leaves low, is an error; so is a measurement ngspice does not return
(asdlib.char.ngspice.need): nothing is reported that was not measured.

Prints a markdown table (and writes it with --out); exits 1 naming the failure otherwise.

    python -m asdlib.sweep.sum_forms [--out PATH] [--corners tt ss] [-j 1]
"""
import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from asdlib import BUILD
from asdlib import sizing, switchlevel
from asdlib.cells import CELLS, CellSpec
from asdlib.char import config as K
from asdlib.char import ngspice
from asdlib.corners import CORNERS
from asdlib.netlist import parse
from asdlib.networks import Device, cell_devices, stage_rails, stage_specs
from asdlib.template import NMOS_MODEL, PMOS_MODEL

RUNS = BUILD / "sweep" / "sum_forms"
TWO_STAGE_CELL = "asdd_fasum_1"
SIZE_CELL = "asdd_xor2_1"            # the sizes, by role, of both forms
FORMS = ("one_stage", "two_stage")
DEFAULT_CORNERS = ("tt", "ss")
INPUTS = ("A", "B", "C")
PORTS = ["A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "Y_T", "Y_F", "VDD", "VSS"]
ROLES = ("network_nmos", "pair_pmos", "inverter_nmos", "inverter_pmos")

# the one-stage form: a CellSpec of its own (not in the catalogue); its pairs rotate over the
# inputs as every ASDDL cell's do (Y_T's on A, Y_F's on B)
ONE_STAGE = CellSpec(
    "asdd_fasum_one_stage", "asdd", INPUTS, ("Y",), lambda a, b, c: (a ^ b ^ c,), (),
    "ASDDL full-adder sum in one stage: per rail the BDD NMOS network of A ^ B ^ C with the "
    "pair input at its root, the series PMOS pair, the output inverter")

LOAD_PF = K.LOADS_PF[K.MID]
SLEW_NS = K.SLEWS_NS[K.MID]
T_SIDE_NS = 0.5          # all inputs null (precharged) until the other two inputs rise here
END_BEFORE_NS = 0.01     # the output's final level is read this long before the stop time
                         # (a FIND at the stop time itself finds no point)


class SumFormsError(RuntimeError):
    """A form could not be built or measured; the message names what."""


@dataclass(frozen=True)
class Case:
    bits: tuple[int, int, int]      # A, B, C
    last: str                       # the input arriving last

    @property
    def label(self) -> str:
        return " ".join(f"{n}={b}" for n, b in zip(INPUTS, self.bits)) + f", {self.last} last"


def cases() -> list[Case]:
    """Every valid vector with every input arriving last: 8 x 3 cases."""
    return [Case(bits, last) for bits in product((0, 1), repeat=3) for last in INPUTS]


# ------------------------------------------------------------------ the two forms' devices
def one_stage_devices() -> list[Device]:
    """Per output rail of ONE_STAGE: its BDD NMOS network (pair input at the root), the series
    PMOS pair, the output inverter (asdlib.networks.stage_rails, as cell_devices makes an
    ASDDL cell's)."""
    return stage_rails(ONE_STAGE)


def two_stage_devices() -> list[Device]:
    """asdd_fasum_1's devices as the catalogue derives them (two asdd_xor2_1 stages)."""
    if CELLS[TWO_STAGE_CELL].ports != PORTS:
        raise SumFormsError(f"{TWO_STAGE_CELL}: ports {CELLS[TWO_STAGE_CELL].ports}, expected {PORTS}")
    return cell_devices(TWO_STAGE_CELL)


def devices(form: str) -> list[Device]:
    if form == "one_stage":
        return one_stage_devices()
    if form == "two_stage":
        return two_stage_devices()
    raise SumFormsError(f"unknown form {form!r} (one of {FORMS})")


def role(d: Device) -> str:
    """A device's role: an output inverter's (its gate a logic node X_...), else a network
    NMOS or a precharge-pair PMOS."""
    inv = d.gate.startswith("X_")
    return f"inverter_{d.type}" if inv else ("network_nmos" if d.type == "nmos" else "pair_pmos")


def role_sizes() -> dict[str, tuple[float, float]]:
    """{role: (W um, L um)} from SIZE_CELL's sizing rows: one W and L per role there, nf 1."""
    table = sizing.load(SIZE_CELL)
    seen: dict[str, set] = {r: set() for r in ROLES}
    for d in cell_devices(SIZE_CELL):
        if d.name not in table:
            raise SumFormsError(f"{SIZE_CELL}: device {d.name} has no sizing row")
        row = table[d.name]
        if row.nf != 1 or row.type != d.type:
            raise SumFormsError(f"{SIZE_CELL} {d.name}: sizing row {row} is not a one-finger {d.type}")
        seen[role(d)].add((row.w, row.l))
    out = {}
    for r, sizes in seen.items():
        if len(sizes) != 1:
            raise SumFormsError(f"{SIZE_CELL}: role {r} has sizes {sorted(sizes)}, not one")
        out[r] = sizes.pop()
    return out


def subckt(form: str, devs: list[Device], sizes: dict[str, tuple[float, float]]) -> str:
    """The form's simulation .subckt: X lines on the kit's model subcircuits."""
    model = {"nmos": NMOS_MODEL, "pmos": PMOS_MODEL}
    lines = [f"* ASDDL full-adder sum, {form.replace('_', '-')} form (asdlib.sweep.sum_forms)",
             f".subckt {form} {' '.join(PORTS)}"]
    for d in devs:
        w, l = sizes[role(d)]
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {model[d.type]} "
                     f"w={w:.2f}u l={l:.2f}u ng=1 m=1")
    return "\n".join(lines + [".ends", ""])


def counts(devs: list[Device]) -> dict[str, int]:
    """Transistors by role, in all, and the gate columns of a one-row strip: one per network
    NMOS and per output inverter (each pair PMOS stands on a network NMOS's column of the same
    gate rail; a pair PMOS whose gate no network NMOS has is a SumFormsError)."""
    nmos_gates = {d.gate for d in devs if role(d) == "network_nmos"}
    alone = [d.name for d in devs if role(d) == "pair_pmos" and d.gate not in nmos_gates]
    if alone:
        raise SumFormsError(f"pair PMOS {alone} have no network NMOS on their gate rail to stand on")
    c = {r: sum(role(d) == r for d in devs) for r in ROLES}
    c["transistors"] = len(devs)
    c["gate_columns"] = c["network_nmos"] + c["inverter_nmos"]
    return c


# ------------------------------------------------------------------ levels of a case
def inverters(devs: list[Device]) -> dict[str, str]:
    """{logic node X: the rail its inverter drives} (Y_T, W_F, ...)."""
    return {d.gate: d.drain for d in devs if role(d) == "inverter_nmos"}


def rail_values(form: str, bits) -> dict[str, int]:
    """Logical value of every dual-rail signal the form makes (Y; the two-stage's W too)."""
    vals = dict(zip(INPUTS, bits))
    stages = [ONE_STAGE] if form == "one_stage" else stage_specs(CELLS[TWO_STAGE_CELL])
    for st in stages:
        vals[st.outputs[0]] = st.func(*(vals[n] for n in st.inputs))[0]
    return vals


def stay_high(form: str, devs: list[Device], bits) -> list[str]:
    """The logic nodes X that must stay high in a case: those whose rail does not evaluate."""
    vals = rail_values(form, bits)
    out = []
    for x, rail in sorted(inverters(devs).items()):
        sig, r = rail.rsplit("_", 1)
        if vals[sig] != (1 if r == "T" else 0):
            out.append(x)
    return out


# ------------------------------------------------------------------ the deck
def ramp_ns() -> float:
    return K.full_ramp(SLEW_NS)


def times() -> tuple[float, float, float]:
    """(side inputs rise, last input rises, stop) in ns."""
    t1 = T_SIDE_NS + ramp_ns() + K.SETTLE_NS
    return T_SIDE_NS, t1, t1 + ramp_ns() + K.SETTLE_NS


def build_deck(form: str, corner: str, netlist_name: str, devs: list[Device],
               case_list: list[Case] | None = None) -> tuple[str, list[Case]]:
    """The ngspice deck of one form at one corner (its netlist `netlist_name` beside it), one
    instance per case; returns (deck text, the cases in instance order)."""
    case_list = cases() if case_list is None else case_list
    c = CORNERS[corner]
    vdd = c.vdd
    t0, t1, tstop = times()
    r = ramp_ns()
    head = ngspice.header(corner, Path(netlist_name), f"{form} {corner}: evaluation delay and droop")
    absolute = str(Path(netlist_name).resolve())
    if absolute not in head:
        raise SumFormsError("asdlib.char.ngspice.header no longer includes the netlist by its path")
    head = head.replace(absolute, netlist_name)     # the deck runs beside its netlist
    lines = [head.rstrip("\n"),
             f"vdd vdd 0 {vdd}",
             f"vside side 0 PWL(0 0 {t0}n 0 {t0 + r:.5f}n {vdd})",
             f"vlast last 0 PWL(0 0 {t1:.5f}n 0 {t1 + r:.5f}n {vdd})"]
    mid = K.DELAY_TH * vdd
    meas = []
    for k, case in enumerate(case_list):
        nodes = {}
        for n, b in zip(INPUTS, case.bits):
            valid = f"{n}_{'T' if b else 'F'}"
            other = f"{n}_{'F' if b else 'T'}"
            nodes[valid] = "last" if n == case.last else "side"
            nodes[other] = "0"
        nodes.update(Y_T=f"o{k}_t", Y_F=f"o{k}_f", VDD="vdd", VSS="0")
        lines.append(f"x{k} " + " ".join(nodes[p] for p in PORTS) + f" {form}")
        lines += [f"c{k}_t o{k}_t 0 {LOAD_PF}p", f"c{k}_f o{k}_f 0 {LOAD_PF}p"]
        y = rail_values(form, case.bits)["Y"]
        out, other = (f"o{k}_t", f"o{k}_f") if y else (f"o{k}_f", f"o{k}_t")
        meas += [f".meas tran d{k} TRIG AT={t1 + r * K.DELAY_TH:.6f}n "
                 f"TARG v({out}) VAL={mid} TD={t1:.5f}n RISE=1",
                 f".meas tran pre{k} MAX v({out}) FROM=0 TO={t1:.5f}n",
                 f".meas tran end{k} FIND v({out}) AT={tstop - END_BEFORE_NS:.5f}n",
                 f".meas tran oth{k} MAX v({other}) FROM=0 TO={tstop:.5f}n"]
        for j, x in enumerate(stay_high(form, devs, case.bits)):
            meas.append(f".meas tran x{k}_{j} MIN v(x{k}.{x.lower()}) FROM=0 TO={tstop:.5f}n")
    lines += meas + [f".tran {K.TSTEP_NS}n {tstop:.5f}n 0 {K.TMAX_NS}n", ".end", ""]
    return "\n".join(lines), case_list


def read_results(vals, form: str, corner: str, devs: list[Device],
                 case_list: list[Case]) -> dict:
    """Per case the delay (ns) and the droop of each node that must stay high (fraction of
    VDD), from the run's measurements; a SumFormsError (or ngspice.SimError) for a value
    missing or a case that does not evaluate as it must."""
    vdd = CORNERS[corner].vdd
    out = []
    for k, case in enumerate(case_list):
        where = f"{form} {corner} case {case.label}"
        d = ngspice.need(vals, f"d{k}", f"{where}: evaluation delay")
        pre = ngspice.need(vals, f"pre{k}", f"{where}: output before the last input")
        end = ngspice.need(vals, f"end{k}", f"{where}: output at the end")
        oth = ngspice.need(vals, f"oth{k}", f"{where}: the other output rail")
        if pre > K.FUNC_LOW * vdd:
            raise SumFormsError(f"{where}: the output rail reaches {pre:.3f} V before the last "
                                "input arrives")
        if end < K.FUNC_HIGH * vdd:
            raise SumFormsError(f"{where}: the output rail is {end:.3f} V at the end, not high")
        if oth > K.FUNC_LOW * vdd:
            raise SumFormsError(f"{where}: the other output rail reaches {oth:.3f} V")
        droops = {}
        for j, x in enumerate(stay_high(form, devs, case.bits)):
            v = ngspice.need(vals, f"x{k}_{j}", f"{where}: lowest voltage of {x}")
            droops[x] = (vdd - v) / vdd
        if not droops:
            raise SumFormsError(f"{where}: no logic node must stay high")
        out.append({"case": case.label, "delay_ns": d * 1e9, "droops": droops,
                    "other_rail": oth / vdd})
    for r in out:
        if not (math.isfinite(r["delay_ns"]) and r["delay_ns"] > 0):
            raise SumFormsError(f"{form} {corner} case {r['case']}: delay {r['delay_ns']} ns is "
                                "not a positive number")
    return out


def worst(pairs) -> tuple:
    """The (key, value) with the largest value of pairs [(key, value), ...] (a tie keeps the
    first); an empty list or a value that is not a finite number is a SumFormsError."""
    best = None
    for key, v in pairs:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SumFormsError(f"{key}: {v!r} is not a number")
        if best is None or v > best[1]:
            best = (key, v)
    if best is None:
        raise SumFormsError("no values to take the worst of")
    return best


def measure(form: str, corner: str, root: Path = RUNS, case_list: list[Case] | None = None,
            garble=None) -> dict:
    """One form at one corner: writes the netlist and deck under root/<corner>/<form>/, runs
    ngspice and returns {"cases": [...], "worst_delay": (case, ns), "worst_droop":
    ((case, node), fraction of VDD)}. garble (tests only): a function deck -> deck applied
    before the run."""
    if corner not in CORNERS:
        raise SumFormsError(f"unknown corner {corner!r}")
    devs = devices(form)
    work = Path(root) / corner / form
    work.mkdir(parents=True, exist_ok=True)
    name = f"{form}.spice"
    (work / name).write_text(subckt(form, devs, role_sizes()))
    deck, case_list = build_deck(form, corner, name, devs, case_list)
    if garble:
        deck = garble(deck)
    vals = ngspice.run(deck, work, f"{form}_{corner}")
    got = read_results(vals, form, corner, devs, case_list)
    res = {"form": form, "corner": corner, "cases": got,
           "worst_delay": worst((r["case"], r["delay_ns"]) for r in got),
           "worst_droop": worst(((r["case"], x), v) for r in got for x, v in r["droops"].items()),
           "worst_other_rail": worst((r["case"], r["other_rail"]) for r in got)}
    (work / "results.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def _measure(args):
    return measure(*args)


def run_all(corners=DEFAULT_CORNERS, root: Path = RUNS, jobs: int = 1) -> dict:
    """{(corner, form): measure(...)} for every corner and form; jobs runs at once (1 or 2)."""
    if jobs not in (1, 2):
        raise SumFormsError(f"jobs {jobs}: at most 2 ngspice runs at a time")
    todo = [(f, c, Path(root)) for c in corners for f in FORMS]
    if jobs == 1:
        got = [_measure(a) for a in todo]
    else:
        with ProcessPoolExecutor(jobs) as ex:
            got = list(ex.map(_measure, todo))
    return {(c, f): r for (f, c, _), r in zip(todo, got)}


# ------------------------------------------------------------------ the table
def switch_level(form: str) -> list[str]:
    """The project's switch-level check (asdlib.switchlevel.check: for an ASDDL cell every
    ordered pair of valid vectors, inputs arriving and leaving in every order, the dynamic
    nodes keeping their charge) of the form's netlist; [] = pass."""
    spec = ONE_STAGE if form == "one_stage" else CELLS[TWO_STAGE_CELL]
    return switchlevel.check(parse(subckt(form, devices(form), role_sizes())), spec)


def table(results: dict, logic: dict | None = None) -> str:
    """The markdown report of run_all's results (and of switch_level's, {form: errors})."""
    sizes = role_sizes()
    corners = list(dict.fromkeys(c for c, _ in results))
    lines = ["# ASDDL full-adder sum: one stage or two (schematic netlists, no parasitics)", "",
             "Sizes (both forms, from asdd_xor2_1's rows): network NMOS "
             f"{sizes['network_nmos'][0]:.2f}, pair PMOS {sizes['pair_pmos'][0]:.2f}, inverter "
             f"NMOS {sizes['inverter_nmos'][0]:.2f} / PMOS {sizes['inverter_pmos'][0]:.2f} um, "
             f"L {sizes['network_nmos'][1]:.2f} um. Load {LOAD_PF} pF per output rail, input "
             f"slew {SLEW_NS} ns (20-80 %); {len(cases())} cases per form and corner (8 vectors "
             "x the input arriving last, the other two valid, from all null).", "",
             "| corner | form | worst evaluation delay (ns) | its case | worst droop of an X "
             "that stays high (VDD) | its case, node | highest rise of the output rail that "
             "stays low (VDD) |",
             "|---|---|---|---|---|---|---|"]
    for c in corners:
        for f in FORMS:
            r = results.get((c, f))
            if r is None:
                continue
            (dc, dv), ((xc, xn), xv) = r["worst_delay"], r["worst_droop"]
            gv = r["worst_other_rail"][1]
            lines.append(f"| {c} | {f.replace('_', '-')} | {dv:.4f} | {dc} | {xv:.4f} | "
                         f"{xc}, {xn} | {gv:.4f} |")
    lines += ["", "Worst evaluation delay (ns) by the input that arrives last (the other two "
              "already valid):", "", "| corner | form | " + " | ".join(f"{n} last" for n in "ABC")
              + " |", "|---|---|---|---|---|"]
    for c in corners:
        for f in FORMS:
            r = results.get((c, f))
            if r is None:
                continue
            by = [worst((x["case"], x["delay_ns"]) for x in r["cases"]
                        if x["case"].endswith(f", {n} last"))[1] for n in "ABC"]
            lines.append(f"| {c} | {f.replace('_', '-')} | " + " | ".join(f"{v:.4f}" for v in by) + " |")
    lines.append("")
    for c in corners:
        if (c, "one_stage") in results and (c, "two_stage") in results:
            one = results[(c, "one_stage")]["worst_delay"][1]
            two = results[(c, "two_stage")]["worst_delay"][1]
            fast, slow = ("one-stage", "two-stage") if one < two else ("two-stage", "one-stage")
            lines.append(f"- {c}: the {fast} form is faster by {abs(two - one):.4f} ns "
                         f"({abs(two - one) / max(one, two) * 100:.1f} % of the {slow} form's "
                         f"{max(one, two):.4f} ns)")
    for f, errs in (logic or {}).items():
        lines.append(f"- {f.replace('_', '-')}: switch-level check (asdlib.switchlevel) "
                     + ("passes" if not errs else f"FAILS, {len(errs)} errors, first: {errs[0]}"))
    lines += ["", "| form | network NMOS | pair PMOS | inverter NMOS / PMOS | transistors | "
              "gate columns (one row, at least) |", "|---|---|---|---|---|---|"]
    for f in FORMS:
        n = counts(devices(f))
        lines.append(f"| {f.replace('_', '-')} | {n['network_nmos']} | {n['pair_pmos']} | "
                     f"{n['inverter_nmos']} / {n['inverter_pmos']} | {n['transistors']} | "
                     f"{n['gate_columns']} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asdlib.sweep.sum_forms",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="also write the table to this file")
    ap.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS))
    ap.add_argument("--root", type=Path, default=RUNS, help="folder of the runs")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once (1 or 2)")
    a = ap.parse_args(argv)
    try:
        text = table(run_all(a.corners, a.root, a.jobs), {f: switch_level(f) for f in FORMS})
    except (SumFormsError, ngspice.SimError, sizing.SizingError, ValueError) as e:
        print(f"sum_forms: FAILED: {e}", file=sys.stderr)
        return 1
    print(text, end="")
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
