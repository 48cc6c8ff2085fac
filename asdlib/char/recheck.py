"""Independent re-simulation of Liberty timing values: the worst over every sensitising state.

A separately built bench (one cell instance per deck, PULSE source on the arc's input, the
delay measured between the simulated input and output 50 % crossings, its own opening: every
input null, RESET high and CLK low where the cell has them, then RESET / CLK released, then
the side inputs valid) simulates one arc at one (slew, load) point of the table index in
each side state the dual-rail protocol allows (asdlib.char.dualrail.arcs: the other inputs
valid, or some of them still or already null) and compares the largest with the value read
back from the .lib file; passes within TOLERANCE (spec.toml [signoff] recheck_tolerance). A
table that holds a best case where the worst belongs fails as a table that is too small.
Each run simulates in a folder of its own under build/char/recheck/<corner>/<cell>/.
CLI: python -m asdlib.char.recheck <cell> --lib PATH --corner tt [--netlist PATH]
         [--arc A_T:Y_T] [--kind cell_rise|cell_fall] [--point I J]
"""
import argparse
import sys
from pathlib import Path

from asdlib import BUILD, run_folder
from asdlib.cells import CELLS
from asdlib.corners import CORNERS
from asdlib.char import config as K
from asdlib.char import libread, ngspice
from asdlib.char.dualrail import arcs, rail_levels
from asdlib.char.netlist import default_netlist, sim_copy, subckt_ports

TOLERANCE = K.RECHECK_TOLERANCE          # spec.toml [signoff] recheck_tolerance
RECHECK_DIR = BUILD / "char" / "recheck"
OPEN_NS = 0.2         # RESET falls / CLK rises here (the opening), the side rails rise at 2x
PULSE_NS = 1.5        # the arc's input pulse starts here and lasts WIDTH_NS
WIDTH_NS = 3.0
# the largest time step (ns): a quarter of the characteriser's (K.TMAX_NS), edges resolved by
# the truncation-error control; a 1 ps step everywhere took ~5x longer for the same delays
TMAX_NS = K.TMAX_NS / 4
# a state counts as faster than the worst when its delay is this far below it; the entry must
# then lie nearer the worst than the fastest such state (the bench and the characteriser agree
# within ~2 %, so a best case written for the worst fails even where the tolerance would pass)
WORST_GAP = 0.04


def find_arc(cell: str, pin: str, out: str) -> dict:
    try:
        return next(a for a in arcs(CELLS[cell]) if a["pin"] == pin and a["out"] == out)
    except StopIteration:
        raise ValueError(f"{cell} has no arc {pin} -> {out}") from None


def _bench(cell, netlist, corner, pin, side, work, title):
    """The deck's head: models, supply, the opening sources of every pin but `pin` (driven
    by node drv), the instance; returns (lines, output node of each output pin)."""
    spec = CELLS[cell]
    vdd = CORNERS[corner].vdd
    local = sim_copy(netlist, work / f"{cell}.spice")
    order = subckt_ports(netlist, cell)
    t_open, t_side = OPEN_NS, 2 * OPEN_NS
    conn = {"VDD": "supply", "VSS": "0"}
    src = []
    state = {n: None for n in spec.inputs}
    state.update(side)
    for p, lv in rail_levels(spec, state).items():
        if p == pin:
            continue
        if p == "RESET":      # high through the opening (outputs null), then low
            src.append(f"V_{p} n_{p} 0 PWL(0 {vdd} {t_open}n {vdd} {t_open + 0.05}n 0)")
        elif p == "CLK":      # low through the opening (precharge), then high
            src.append(f"V_{p} n_{p} 0 PWL(0 0 {t_open}n 0 {t_open + 0.05}n {vdd})")
        elif lv:              # a side rail: null through the opening, then valid
            src.append(f"V_{p} n_{p} 0 PWL(0 0 {t_side}n 0 {t_side + 0.05}n {vdd})")
        else:
            conn[p] = "0"
            continue
        conn[p] = f"n_{p}"
    conn[pin] = "drv"
    outs = {p: f"n_{p.lower()}" for p in spec.output_pins}
    conn.update(outs)
    lines = [ngspice.header(corner, local, title), f"VSUP supply 0 DC {vdd}", *src,
             "XDUT " + " ".join(conn[p] for p in order) + f" {cell}"]
    return lines, outs


def pin_cap(cell, netlist, corner, pin, side, edge, window="edge", slew=K.CAP_SLEW_NS,
            load=K.CAP_LOAD_PF, root=RECHECK_DIR) -> float:
    """Capacitance (pF) of an input pin for one edge ("rise" / "fall"): the charge its PULSE
    source delivers over the edge (window "edge": 0-100 % of the ramp; "settled": on to the
    next edge, the whole response) / VDD, the other inputs at `side`, outputs loaded."""
    vdd = CORNERS[corner].vdd
    work = run_folder(Path(root) / corner / cell, f"cap_{pin}_{edge}")
    lines, outs = _bench(cell, netlist, corner, pin, side, work, f"recheck {cell} {pin} cap {edge}")
    tr = slew / (K.SLEW_HI - K.SLEW_LO)
    t0 = PULSE_NS if edge == "rise" else PULSE_NS + tr + WIDTH_NS
    t1 = t0 + tr if window == "edge" else t0 + WIDTH_NS
    lines += [f"VDRV drv 0 PULSE(0 {vdd} {PULSE_NS}n {tr:.6f}n {tr:.6f}n {WIDTH_NS}n 20n)"]
    lines += [f"CL_{p} {n} 0 {load}p" for p, n in outs.items()]
    lines += [f".meas tran q INTEG i(VDRV) FROM={t0:.6f}n TO={t1:.6f}n",
              f".tran 1p {PULSE_NS + 2 * WIDTH_NS + 2 * tr}n 0 {TMAX_NS}n", ".end", ""]
    vals = ngspice.run("\n".join(lines), work, f"cap_{pin}_{edge}")
    q = ngspice.need(vals, "q", f"recheck {cell} {pin} cap {edge} side {side}")
    return (-q if edge == "rise" else q) / vdd * 1e12


def simulate(cell, netlist, corner, pin, out, kind, slew, load, side=None,
             root=RECHECK_DIR) -> float:
    """Delay (ns) of pin -> out for one output edge (`kind` cell_rise / cell_fall) with the
    other inputs at `side` (default: the arc's first side state), from a one-instance bench
    run in a new folder under root/<corner>/<cell>/."""
    vdd = CORNERS[corner].vdd
    arc = find_arc(cell, pin, out)
    side = arc["side"] if side is None else side
    neg = arc.get("sense") == "negative_unate"
    work = run_folder(Path(root) / corner / cell, f"{pin}_{out}_{kind}")
    deck, outs = _bench(cell, netlist, corner, pin, side, work,
                        f"recheck {cell} {pin}->{out} {kind} side {side}")
    tr = slew / (K.SLEW_HI - K.SLEW_LO)
    # the input edge that makes the output edge: the same edge, or the other for RESET
    in_rise = (kind == "cell_rise") != neg
    edge_in, edge_out = ("RISE" if in_rise else "FALL"), ("RISE" if kind == "cell_rise" else "FALL")
    td = PULSE_NS if in_rise else PULSE_NS + WIDTH_NS
    deck += [f"VDRV drv 0 PULSE(0 {vdd} {PULSE_NS}n {tr:.6f}n {tr:.6f}n {WIDTH_NS}n 20n)"]
    deck += [f"CL_{p} {n} 0 {load}p" for p, n in outs.items()]
    deck += [f".meas tran dly TRIG v(drv) VAL={vdd / 2} TD={td}n {edge_in}=1 "
             f"TARG v({outs[out]}) VAL={vdd / 2} TD={td}n {edge_out}=1",
             f".tran 1p {PULSE_NS + 2 * WIDTH_NS + 2 * tr}n 0 {TMAX_NS}n", ".end", ""]
    vals = ngspice.run("\n".join(deck), work, f"{pin}_{out}_{kind}")
    return ngspice.need(vals, "dly", f"recheck {cell} {pin}->{out} {kind} side {side}") * 1e9


def recheck(cell, lib_path, corner, netlist=None, arc="A_T:Y_T", kind="cell_rise",
            point=(K.MID, K.MID), root=RECHECK_DIR) -> dict:
    """The Liberty value of one table entry against the largest re-simulated delay over the
    arc's side states; `sims` lists (side, delay) for each."""
    pin, out = arc.split(":")
    netlist = Path(netlist) if netlist else default_netlist(cell)
    i1, i2, rows = libread.table(libread.read(lib_path), cell, out, pin, kind)
    i, j = point
    lib_val = rows[i][j]
    a = find_arc(cell, pin, out)
    # a fall table is over the states whose output nulls (an ASDDL rail paired on an inner
    # stage's output: the arc's null_sides); every other table over all its states
    sides = a.get("null_sides", a["sides"]) if kind == "cell_fall" else a["sides"]
    sims = [(side, simulate(cell, netlist, corner, pin, out, kind, i1[i], i2[j], side, root))
            for side in sides]
    return dict(cell=cell, arc=arc, kind=kind, point=point, slew=i1[i], load=i2[j],
                **judge(lib_val, sims))


def judge(lib_val: float, sims: list) -> dict:
    """The verdict on a Liberty value against the re-simulated [(side, value)] of its states
    (delays, or a pin's capacitances):
    within TOLERANCE of the largest, and nearer it than any state WORST_GAP faster."""
    worst_side, sim = max(sims, key=lambda x: x[1])
    err = (lib_val - sim) / sim
    faster = [v for _, v in sims if v < sim * (1 - WORST_GAP)]
    is_worst = not faster or abs(lib_val - sim) < abs(lib_val - max(faster))
    return dict(lib=lib_val, sim=sim, side=worst_side, sims=sims, rel_error=abs(err),
                signed_error=err, is_worst=is_worst, ok=abs(err) <= TOLERANCE and is_worst)


def recheck_cap(cell, lib_path, corner, pin, edge, netlist=None, root=RECHECK_DIR) -> dict:
    """The Liberty rise_ / fall_capacitance of a pin against the largest re-simulated charge
    over its own edge / VDD, over the side states of every arc from the pin."""
    netlist = Path(netlist) if netlist else default_netlist(cell)
    sides = []
    for a in arcs(CELLS[cell]):
        if a["pin"] == pin:
            sides += [st for st in a["sides"] if st not in sides]
    if not sides:
        raise ValueError(f"{cell} has no arc from {pin}")
    lib_val = lib_cap(lib_path, cell, pin, edge)
    sims = [(st, pin_cap(cell, netlist, corner, pin, st, edge, root=root)) for st in sides]
    return dict(cell=cell, pin=pin, edge=edge, **judge(lib_val, sims))


def lib_cap(lib_path, cell: str, pin: str, edge: str) -> float:
    """A pin's rise_ / fall_capacitance (pF) as the Liberty file states it."""
    c = next(g for g in libread.read(lib_path).find("cell") if g.args[0] == cell)
    return float(next(g for g in c.find("pin") if g.args[0] == pin).attrs[f"{edge}_capacitance"])


def recheck_all(entries, lib_path, corner, points=((0, 0), (K.MID, K.MID)), netlists=None,
                root=RECHECK_DIR, workers=2) -> list[dict]:
    """recheck() of every (cell, "pin:out", kind) entry at every point, `workers` at once."""
    from concurrent.futures import ProcessPoolExecutor
    netlists = netlists or {}
    jobs = [(c, lib_path, corner, netlists.get(c), arc, kind, pt, root)
            for c, arc, kind in entries for pt in points]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(recheck, *zip(*jobs)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=sorted(CELLS))
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--netlist")
    ap.add_argument("--arc", default="A_T:Y_T")
    ap.add_argument("--kind", default="cell_rise", choices=("cell_rise", "cell_fall"))
    ap.add_argument("--point", nargs=2, type=int, default=(K.MID, K.MID))
    a = ap.parse_args(argv)
    r = recheck(a.cell, a.lib, a.corner, a.netlist, a.arc, a.kind, tuple(a.point))
    print(f"{r['cell']} {r['arc']} {r['kind']} slew {r['slew']} ns load {r['load']} pF: "
          f"liberty {r['lib']:.5f} ns, re-simulated worst {r['sim']:.5f} ns (side {r['side']}, "
          f"{len(r['sims'])} states), "
          f"error {100 * r['rel_error']:.1f} %"
          + ("" if r["is_worst"] else ", nearer a faster state than the worst")
          + f" -> {'PASS' if r['ok'] else 'FAIL'}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
