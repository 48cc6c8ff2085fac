"""Functional sign-off of a dual-rail cell from its netlist, by ngspice at each corner.

For every valid input vector the inputs go null -> valid -> null (linear edges, fixed output
load); the right output rail must rise above 0.9 VDD, the other stay below 0.1 VDD, both return
below 0.1 VDD at null. Rise (evaluation) and fall (null) delays are measured 50 %-50 %; a corner
passes only if its worst rise is shorter than its worst fall. A cell with RESET (R cell) is
also driven through RESET for every valid vector: RESET rising with the inputs still valid must
bring the output null within K.RESET_NULL_MAX_NS and keep it null. A holding cell (RREG)
instead runs RESET low -> valid -> null (it must hold) -> RESET high (null within
K.RESET_NULL_MAX_NS); its fall is that RESET-driven null edge. An ASDDL RREG (its X holds on
charge) keeps its input null K.HOLD_WINDOW_NS before RESET rises: the value must hold at least
K.HOLD_MIN_NS, the other rail stay below K.FUNC_LOW VDD (its glitch). A converter (CellSpec.convert)
keeps the same schedule at pin level: an s2d's single-rail input is set K.S2D_LEAD_NS before
RESET falls (its evaluation edge) and held until after RESET rises (its null edge, also
checked against K.RESET_NULL_MAX_NS); a d2s's single-rail outputs rise where their value is 1
and stay low where it is 0. A dynamic (ASDDL) cell runs
its valid vectors in an order that puts every ordered pair of vectors next to each other
(internal nodes left charged or discharged by one vector meet the next: the charge-sharing
glitch on a low rail must stay below K.FUNC_LOW VDD, the same limit), each held
K.HOLD_WINDOW_NS: the evaluated value must hold (high rail above K.FUNC_HIGH VDD, low rail
below K.FUNC_LOW VDD) at least K.HOLD_MIN_NS. The hold is measured, never assumed: the high
rail's minimum and the low rail's maximum over the window after settling show whether the value
held; where one shows a loss, the hold time is its first crossing (a WHEN measurement, which
finds no crossing where the value held); a held value measures the whole window. A
measurement absent from the results, or a loss shown without its crossing, is an error (the
ASDDL RREG's hold likewise, from the high rail's minimum while the input is null). A clocked
(DCVS-domino) cell: CLK rises with the inputs null (outputs stay null), the inputs go valid
(rise measured from them), CLK falls (precharge: the null edge, measured from CLK) and the
inputs return to null after it.

A schedule longer than K.FUNC_PART_ENTRIES entries (a 3-input ASDDL cell's 8 * 8 + 1 = 65, one
ngspice run of several minutes on one core) is cut into consecutive parts of at most that many
entries, each part's last entry the next part's first (schedule_parts): every ordered pair of
vectors that stood next to each other still does in one part, and every vector runs. Each part
is its own deck, laid by build_deck from null at t = 0 like the whole one, and the parts run at
once (one ngspice process each, at most one per core the process may use) under
RUNS/<cell>/<corner>/part<k>/; a schedule of one part keeps RUNS/<cell>/<corner>/. The corner's
result merges them: every part's rows (an entry two parts share stands in both), the worst rise
and fall the largest over all rows, the hold the shortest, the glitch the highest, every part's
errors; a part whose run fails raises. An R cell's RESET check runs in the first part only, a
holding cell's deck is not split. Corners in parallel processes. CLI: python -m
asdlib.char.functional <cell> [--netlist PATH]
"""
import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.corners import CI_CORNERS, CORNERS
from asdlib.char import config as K
from asdlib.char import ngspice
from asdlib.char.netlist import default_netlist, instance, sim_copy, subckt_ports

RUNS = BUILD / "char" / "functional"      # decks and logs: RUNS/<cell>/<corner>/


CLK_LEAD_NS = 0.5       # a domino's CLK rises this long before its inputs, falls this long
                        # before they return to null


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def _hi_lo(spec, y, val):
    """(pin that must rise, pin that must stay low) of output y for valid value val; a
    single-rail output has only one of the two (the other None)."""
    if y in spec.single:
        return (y, None) if val else (None, y)
    return tuple(f"{y}_{r}" for r in ("TF" if val else "FT"))


def _pulse(spec, waves, ins, tv, tn, ramp, vdd):
    """Add to the input waves: the valid rail of each input high from tv to tn (an s2d: RESET
    low from tv to tn, its single-rail input at its value around that window)."""
    if spec.convert == "s2d":
        waves["RESET"] += [(tv, vdd), (tv + ramp, 0), (tn, 0), (tn + ramp, vdd)]
        for n, v in ins.items():
            if v:
                t0, t1 = tv - K.S2D_LEAD_NS, tn + K.S2D_LEAD_NS
                waves[n] += [(t0, 0), (t0 + ramp, vdd), (t1, vdd), (t1 + ramp, 0)]
        return
    for n, v in ins.items():
        for rail, level in zip("TF", spec.rails(v)):
            if level:
                waves[f"{n}_{rail}"] += [(tv, 0), (tv + ramp, vdd), (tn, vdd), (tn + ramp, 0)]


def _deck_head(cell, corner, local, ports, waves, title) -> list[str]:
    """Deck lines up to the measurements: the cell instance, input sources, output loads."""
    spec = CELLS[cell]
    nodes = {p: f"in_{p}" for p in spec.input_pins}
    nodes.update({p: f"out_{p}" for p in spec.output_pins})
    nodes.update(VDD="vdd", VSS="0")
    lines = [ngspice.header(corner, local, title),
             f"vdd vdd 0 {CORNERS[corner].vdd}", instance("X1", cell, ports, nodes)]
    lines += [f"v_{p} in_{p} 0 {_pwl(waves[p])}" for p in spec.input_pins]
    return lines + [f"c_{p} out_{p} 0 {K.FUNC_LOAD_PF}p" for p in spec.output_pins]


def pair_order(n: int) -> list[int]:
    """Indices 0..n-1 in an order holding every ordered pair (i, j), i = j too, as neighbours:
    an Euler circuit of the complete digraph with loops (n * n + 1 entries)."""
    left = {i: list(range(n)) for i in range(n)}
    stack, out = [0], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]


def vector_schedule(spec):
    """[(inputs, outputs)] in the order the functional deck applies them, and the time each
    is held valid: every valid vector once, or for a dynamic cell every ordered pair."""
    vecs = list(spec.valid_vectors())
    if spec.style != "asdd":
        return vecs, K.SETTLE_NS
    return [vecs[i] for i in pair_order(len(vecs))], K.HOLD_WINDOW_NS


def schedule_parts(n: int, size: int = K.FUNC_PART_ENTRIES) -> list[range]:
    """The entries 0..n-1 of a schedule cut into consecutive parts of at most `size` entries,
    each part's last entry the next part's first: every two entries next to each other in the
    whole schedule stand next to each other in one part, and every entry runs. A schedule of
    at most `size` entries is one part. The cut depends on n and size only."""
    if size < 2:
        raise ValueError(f"parts of {size} entries cannot share one entry and still advance")
    if n < 1:
        raise ValueError(f"a schedule of {n} entries has no parts")
    if n <= size:
        return [range(n)]
    return [range(s, min(s + size, n)) for s in range(0, n - 1, size - 1)]


def deck_parts(spec) -> list[list]:
    """The functional schedule (vector_schedule) as the entries of each deck that runs it."""
    vectors, _ = vector_schedule(spec)
    return [[vectors[i] for i in part] for part in schedule_parts(len(vectors))]


def build_deck(cell: str, netlist: Path, corner: str, workdir: Path, vectors=None,
               reset_check: bool = True):
    """Deck text and the per-vector schedule [(inputs, outputs, tv, tn, tend)] of the entries
    `vectors` (a list of (inputs, outputs), laid from null at t = 0; default the whole
    vector_schedule), and, for an R cell with reset_check, the RESET check after them."""
    spec = CELLS[cell]
    vdd = CORNERS[corner].vdd
    ports = subckt_ports(netlist, cell)
    local = sim_copy(netlist, workdir / f"{cell}.spice")
    ramp = K.full_ramp(K.FUNC_SLEW_NS)
    whole, held = vector_schedule(spec)
    vectors = whole if vectors is None else vectors
    period = held + K.SETTLE_NS
    sched, waves = [], {p: [(0.0, 0.0)] for p in spec.input_pins}
    lead = 0.0
    if spec.convert == "s2d":          # null while RESET is high: the inputs are set within it
        waves["RESET"] = [(0.0, vdd)]
        lead = K.S2D_LEAD_NS
    clocked = spec.style == "dcvs"
    for k, (ins, outs) in enumerate(vectors):
        tv = k * period + 0.2 + lead
        if clocked:                   # CLK up first, the inputs after it, CLK down, inputs null
            tc, tv = tv, tv + CLK_LEAD_NS
            tn = tv + held - CLK_LEAD_NS
            waves["CLK"] += [(tc, 0), (tc + ramp, vdd), (tn, vdd), (tn + ramp, 0)]
            sched.append((ins, outs, tv, tn, (k + 1) * period))
            _pulse(spec, waves, ins, tv, tn + CLK_LEAD_NS, ramp, vdd)
            continue
        tn = tv + held
        sched.append((ins, outs, tv, tn, (k + 1) * period))
        _pulse(spec, waves, ins, tv, tn, ramp, vdd)
    tstop = len(sched) * period
    resets = []
    if spec.reset == "null" and not spec.convert and reset_check:
        # RESET check: valid inputs evaluate, RESET rises with them still valid (the rails must
        # go null within RESET_NULL_MAX_NS and stay null), the inputs go null, RESET falls
        rp = 3 * K.SETTLE_NS
        for k, (ins, outs) in enumerate(spec.valid_vectors()):
            tv = tstop + k * rp + 0.2
            tr, tn = tv + K.SETTLE_NS, tv + 2 * K.SETTLE_NS
            resets.append((ins, outs, tv, tr, tn, tv + rp - 0.2))
            waves["RESET"] += [(tr, 0), (tr + ramp, vdd), (tn + K.SETTLE_NS / 2, vdd),
                               (tn + K.SETTLE_NS / 2 + ramp, 0)]
            _pulse(spec, waves, ins, tv, tn, ramp, vdd)
        tstop += len(resets) * rp
    lines = _deck_head(cell, corner, local, ports, waves, f"functional {cell} {corner}")
    half = vdd * K.DELAY_TH
    for k, (ins, outs, tv, tn, tend) in enumerate(sched):
        for y, val in outs.items():
            hi, lo = _hi_lo(spec, y, val)
            if hi:
                lines += [
                    f".meas tran vmax_{k}_{hi} MAX v(out_{hi}) FROM={tv}n TO={tn}n",
                    f".meas tran vend_{k}_{hi} FIND v(out_{hi}) AT={tend - 0.05}n",
                    f".meas tran dr_{k}_{hi} TRIG AT={tv + ramp / 2}n "
                    f"TARG v(out_{hi}) VAL={half} TD={tv}n RISE=1",
                    f".meas tran df_{k}_{hi} TRIG AT={tn + ramp / 2}n "
                    f"TARG v(out_{hi}) VAL={half} TD={tn}n FALL=1",
                ]
            if lo:
                lines += [
                    f".meas tran vmax_{k}_{lo} MAX v(out_{lo}) FROM={k * period}n TO={tend}n",
                    f".meas tran vend_{k}_{lo} FIND v(out_{lo}) AT={tend - 0.05}n",
                ]
            if spec.style == "asdd":      # the evaluated value's hold after settling: the
                # extremes over the window show a loss, the first crossing times it
                lines += [
                    f".meas tran hmin_{k}_{hi} MIN v(out_{hi}) FROM={tv + K.SETTLE_NS}n TO={tn}n",
                    f".meas tran lmax_{k}_{lo} MAX v(out_{lo}) FROM={tv + K.SETTLE_NS}n TO={tn}n",
                    f".meas tran lost_{k}_{hi} WHEN v(out_{hi})={K.FUNC_HIGH * vdd} FALL=1 TD={tv + K.SETTLE_NS}n",
                    f".meas tran lost_{k}_{lo} WHEN v(out_{lo})={K.FUNC_LOW * vdd} RISE=1 TD={tv + K.SETTLE_NS}n",
                ]
    for k, (ins, outs, tv, tr, tn, tend) in enumerate(resets):
        for y, val in outs.items():
            hi, lo = (f"{y}_{r}" for r in ("TF" if val else "FT"))
            lines += [
                f".meas tran rvmax_{k}_{hi} MAX v(out_{hi}) FROM={tv}n TO={tr}n",
                f".meas tran rdly_{k}_{hi} TRIG AT={tr + ramp / 2}n "
                f"TARG v(out_{hi}) VAL={half} TD={tr}n FALL=1",
                f".meas tran rvheld_{k}_{hi} MAX v(out_{hi}) FROM={tr + K.RESET_NULL_MAX_NS}n TO={tend}n",
                f".meas tran rvheld_{k}_{lo} MAX v(out_{lo}) FROM={tr + K.RESET_NULL_MAX_NS}n TO={tend}n",
            ]
    lines += [f".tran {K.TSTEP_NS}n {tstop}n 0 {K.TMAX_NS}n", ".end", ""]
    return "\n".join(lines), (sched, resets)


def build_hold_deck(cell: str, netlist: Path, corner: str, workdir: Path):
    """Deck of a holding cell (RREG) and its schedule [(inputs, outputs, trf, tv, tn, tr, tend)]:
    per valid vector RESET falls with the inputs null (outputs stay null), the inputs go
    valid (the output evaluates), return to null (it must hold), then RESET rises (null)."""
    spec = CELLS[cell]
    vdd = CORNERS[corner].vdd
    ports = subckt_ports(netlist, cell)
    local = sim_copy(netlist, workdir / f"{cell}.spice")
    ramp = K.full_ramp(K.FUNC_SLEW_NS)
    held = hold_window(spec)
    period = 2.5 * K.SETTLE_NS + held
    sched, waves = [], {p: [(0.0, 0.0)] for p in spec.input_pins}
    waves["RESET"] = [(0.0, vdd)]
    for k, (ins, outs) in enumerate(spec.valid_vectors()):
        t0 = k * period
        trf, tv = t0 + 0.5, t0 + 0.5 + K.SETTLE_NS / 2
        tn, tr = tv + K.SETTLE_NS / 2, tv + K.SETTLE_NS / 2 + held
        sched.append((ins, outs, trf, tv, tn, tr, t0 + period))
        waves["RESET"] += [(trf, vdd), (trf + ramp, 0), (tr, 0), (tr + ramp, vdd)]
        _pulse(spec, waves, ins, tv, tn, ramp, vdd)
    tstop = len(sched) * period
    lines = _deck_head(cell, corner, local, ports, waves, f"functional (hold) {cell} {corner}")
    half = vdd * K.DELAY_TH
    for k, (ins, outs, trf, tv, tn, tr, tend) in enumerate(sched):
        for y, val in outs.items():
            hi, lo = (f"{y}_{r}" for r in ("TF" if val else "FT"))
            lines += [
                f".meas tran pre_{k}_{hi} MAX v(out_{hi}) FROM={trf}n TO={tv}n",
                f".meas tran dr_{k}_{hi} TRIG AT={tv + ramp / 2}n TARG v(out_{hi}) VAL={half} TD={tv}n RISE=1",
                f".meas tran held_{k}_{hi} MIN v(out_{hi}) FROM={tn}n "
                f"TO={tn + K.HOLD_MIN_NS if spec.style == 'asdd' else tr}n",
                f".meas tran df_{k}_{hi} TRIG AT={tr + ramp / 2}n TARG v(out_{hi}) VAL={half} TD={tr}n FALL=1",
                f".meas tran post_{k}_{hi} MAX v(out_{hi}) FROM={tr + K.RESET_NULL_MAX_NS}n TO={tend}n",
                f".meas tran vlo_{k}_{lo} MAX v(out_{lo}) FROM={trf}n TO={tend}n",
            ]
            if spec.style == "asdd":      # the held value while the input is null: the high
                # rail's minimum shows a loss, its first crossing times it
                lines += [f".meas tran hmin_{k}_{hi} MIN v(out_{hi}) FROM={tn}n TO={tr}n",
                          f".meas tran lost_{k}_{hi} WHEN v(out_{hi})={K.FUNC_HIGH * vdd} "
                          f"FALL=1 TD={tn}n"]
    lines += [f".tran {K.TSTEP_NS}n {tstop}n 0 {K.TMAX_NS}n", ".end", ""]
    return "\n".join(lines), sched


def hold_window(spec) -> float:
    """How long a holding cell's functional deck keeps its input null before RESET rises:
    an ASDDL RREG (its X holds on charge) K.HOLD_WINDOW_NS, a static latch K.SETTLE_NS / 2."""
    return K.HOLD_WINDOW_NS if spec.style == "asdd" else K.SETTLE_NS / 2


def _measured(vals, key: str):
    """(value, None) of a measurement, or (None, "failed") where it found no crossing in its
    window, or (None, "missing") where the results do not hold it at all."""
    key = key.lower()
    if key in vals:
        return vals[key], None
    return None, "failed" if key in getattr(vals, "failed", ()) else "missing"


def hold_time(vals, extremes, losses, t0: float, t1: float):
    """(ns the value held from t0 within the window t0..t1 ns, errors) from the measurements:
    extremes = [(key, limit V, 'min' or 'max')], each rail's extreme over the window after
    settling, which shows whether it held; losses = [key], each rail's first crossing of its
    limit (s; a WHEN, which finds no crossing where the value held). A rail that held must
    have no crossing inside the window; a rail that lost must have one there, and the hold
    ends at the first. A measurement missing, or one contradicting the other, is an error
    (and no hold figure), never the whole window."""
    errors, ends = [], []
    for (ext, limit, kind), lost in zip(extremes, losses):
        v, vstate = _measured(vals, ext)
        t, tstate = _measured(vals, lost)
        if v is None or tstate == "missing":
            errors += [f"hold not measured: {k} " + ("is missing from the results"
                                                       if s == "missing" else
                                                       "found no value in its window")
                       for k, s in ((ext, vstate), (lost, tstate)) if s]
            continue
        inside = t is not None and t * 1e9 < t1
        if (v < limit) if kind == "min" else (v > limit):     # the rail lost its level
            if not inside:
                errors.append(f"{ext} = {v:.4f} V shows a loss, but {lost} has no crossing "
                              f"before {t1:.2f} ns ("
                              + ("none found" if t is None else f"at {t * 1e9:.2f} ns") + ")")
                continue
            ends.append(t * 1e9)
        elif inside:
            errors.append(f"{ext} = {v:.4f} V shows no loss, but {lost} crosses at "
                          f"{t * 1e9:.2f} ns, inside the window")
    return (min(ends) if ends else t1) - t0, errors


def check_hold_corner(cell: str, netlist: str, corner: str, root=RUNS) -> dict:
    """One corner of a holding cell: evaluate, hold while the input is null, RESET -> null."""
    work = Path(root) / cell / corner
    deck, sched = build_hold_deck(cell, Path(netlist), corner, work)
    vals = ngspice.run(deck, work, "functional")
    vdd = CORNERS[corner].vdd
    rows, errors = [], []
    g = lambda key: vals.get(key.lower())
    for k, (ins, outs, *_t) in enumerate(sched):
        vec = " ".join(f"{n}={v}" for n, v in ins.items())
        for y, val in outs.items():
            hi, lo = (f"{y}_{r}" for r in ("TF" if val else "FT"))
            pre, held, post = g(f"pre_{k}_{hi}"), g(f"held_{k}_{hi}"), g(f"post_{k}_{hi}")
            dr, df, vlo = g(f"dr_{k}_{hi}"), g(f"df_{k}_{hi}"), g(f"vlo_{k}_{lo}")
            dr, df = (d if d is not None and d < K.SETTLE_NS * 1e-9 else None for d in (dr, df))
            rows.append(dict(vector=vec, rail=hi, vhi=held, vlo=vlo, rise=dr, fall=df))
            if pre is None or pre > K.FUNC_LOW * vdd:
                errors.append(f"{vec}: {hi} not null after RESET falls with the inputs null ({pre})")
            if held is None or held < K.FUNC_HIGH * vdd:
                errors.append(f"{vec}: {hi} does not evaluate and hold while the input is null ({held})")
            if vlo is None or vlo > K.FUNC_LOW * vdd:
                errors.append(f"{vec}: {lo} does not stay below {K.FUNC_LOW} VDD ({vlo})")
            if df is None or df > K.RESET_NULL_MAX_NS * 1e-9:
                errors.append(f"RESET check {vec}: {hi} not null within {K.RESET_NULL_MAX_NS} ns "
                              f"of RESET rising ({df})")
            if post is None or post > K.FUNC_LOW * vdd:
                errors.append(f"RESET check {vec}: {hi} does not stay null after RESET ({post})")
            if dr is None:
                errors.append(f"{vec}: {hi} rise delay not measurable")
            if CELLS[cell].style == "asdd":
                tn, tr = _t[2], _t[3]
                h, errs = hold_time(vals, [(f"hmin_{k}_{hi}", K.FUNC_HIGH * vdd, "min")],
                                    [f"lost_{k}_{hi}"], tn, tr)
                errors += [f"{vec}: {hi} {e}" for e in errs]
                rows[-1]["hold"] = None if errs else h
                if not errs and h < K.HOLD_MIN_NS:
                    errors.append(f"{vec}: {hi} held {h:.1f} ns while the input is null, below "
                                  f"{K.HOLD_MIN_NS} ns")
    rises = [r["rise"] for r in rows if r["rise"] is not None]
    falls = [r["fall"] for r in rows if r["fall"] is not None]
    wr, wf = (max(rises) if rises else None), (max(falls) if falls else None)
    if wr is not None and wf is not None and not wr < wf:
        errors.append(f"worst rise {wr * 1e9:.4f} ns is not below worst fall {wf * 1e9:.4f} ns")
    holds = [r["hold"] for r in rows if "hold" in r]
    return dict(corner=corner, rows=rows, worst_rise=wr, worst_fall=wf, errors=errors,
                reset_to_null=wf, ok=not errors,
                hold_ns=min(holds) if holds and None not in holds else None,
                glitch=max(r["vlo"] for r in rows if r["vlo"] is not None) / vdd
                if holds else None)


def judge_part(cell: str, corner: str, vals, sched, resets) -> dict:
    """One deck's rows, errors and worst RESET-to-null (s) from its measurements `vals` and
    its schedule (build_deck's (sched, resets))."""
    vdd = CORNERS[corner].vdd
    rows, errors = [], []
    s2d = CELLS[cell].convert == "s2d"
    reset_worst = None
    for k, (ins, outs, *_t) in enumerate(sched):
        vec = " ".join(f"{n}={v}" for n, v in ins.items())
        for y, val in outs.items():
            hi, lo = _hi_lo(CELLS[cell], y, val)
            g = lambda key, pin: vals.get(f"{key}_{k}_{pin}".lower()) if pin else 0.0
            vhi, vlo, ehi, elo = g("vmax", hi), g("vmax", lo), g("vend", hi), g("vend", lo)
            dr, df = vals.get(f"dr_{k}_{hi}".lower()), vals.get(f"df_{k}_{hi}".lower())
            # a crossing later than the settle time belongs to another vector's window
            dr, df = (d if d is not None and d < K.SETTLE_NS * 1e-9 else None for d in (dr, df))
            if hi:
                rows.append(dict(vector=vec, rail=hi, vhi=vhi, vlo=vlo, rise=dr, fall=df))
            if hi and (vhi is None or vhi < K.FUNC_HIGH * vdd):
                errors.append(f"{vec}: {hi} does not rise above {K.FUNC_HIGH} VDD ({vhi})")
            if lo and (vlo is None or vlo > K.FUNC_LOW * vdd):
                errors.append(f"{vec}: {lo} does not stay below {K.FUNC_LOW} VDD ({vlo})")
            for r, e in ((hi, ehi), (lo, elo)):
                if r and (e is None or e > K.FUNC_LOW * vdd):
                    errors.append(f"{vec}: {r} does not return below {K.FUNC_LOW} VDD at null ({e})")
            if hi and (dr is None or df is None):
                errors.append(f"{vec}: {hi} delay not measurable (rise {dr}, fall {df})")
            if hi and s2d:                         # its null edge is RESET's
                if df is None or df > K.RESET_NULL_MAX_NS * 1e-9:
                    errors.append(f"RESET check {vec}: {hi} not null within {K.RESET_NULL_MAX_NS} "
                                  f"ns of RESET rising ({df})")
                else:
                    reset_worst = max(reset_worst or 0.0, df)
            if CELLS[cell].style == "asdd":
                tv, tn = _t[0], _t[1]
                held, errs = hold_time(vals, [(f"hmin_{k}_{hi}", K.FUNC_HIGH * vdd, "min"),
                                              (f"lmax_{k}_{lo}", K.FUNC_LOW * vdd, "max")],
                                       [f"lost_{k}_{hi}", f"lost_{k}_{lo}"], tv, tn)
                errors += [f"{vec}: evaluated value {e}" for e in errs]
                rows[-1]["hold"] = None if errs else held
                if not errs and held < K.HOLD_MIN_NS:
                    errors.append(f"{vec}: evaluated value held {held:.1f} ns, below {K.HOLD_MIN_NS} ns")
    for k, (ins, outs, *_t) in enumerate(resets):
        vec = " ".join(f"{n}={v}" for n, v in ins.items())
        for y, val in outs.items():
            hi, lo = (f"{y}_{r}" for r in ("TF" if val else "FT"))
            up = vals.get(f"rvmax_{k}_{hi}".lower())
            d = vals.get(f"rdly_{k}_{hi}".lower())
            if up is None or up < K.FUNC_HIGH * vdd:
                errors.append(f"RESET check {vec}: {hi} does not evaluate before RESET ({up})")
            if d is None or d > K.RESET_NULL_MAX_NS * 1e-9:
                errors.append(f"RESET check {vec}: {hi} not null within {K.RESET_NULL_MAX_NS} ns "
                              f"of RESET rising ({d})")
            else:
                reset_worst = max(reset_worst or 0.0, d)
            for r in (hi, lo):
                held = vals.get(f"rvheld_{k}_{r}".lower())
                if held is None or held > K.FUNC_LOW * vdd:
                    errors.append(f"RESET check {vec}: {r} rises above {K.FUNC_LOW} VDD while "
                                  f"RESET is high or after ({held})")
    return dict(rows=rows, errors=errors, reset_to_null=reset_worst)


def merge_parts(corner: str, parts: list[dict]) -> dict:
    """One corner's result from its decks' (judge_part, in schedule order): the rows of every
    part (an entry two parts share stands once in each), worst rise and worst fall the largest
    over all rows, the hold the shortest, the glitch the highest low-rail level, the RESET edge
    the slowest, and every part's errors (prefixed with the part where there are several)."""
    if not parts:
        raise ValueError(f"functional check at {corner}: no deck results to merge")
    vdd = CORNERS[corner].vdd
    rows, errors, reset_worst = [], [], None
    for n, part in enumerate(parts, 1):
        rows += part["rows"]
        errors += [f"part {n} of {len(parts)}: {e}" if len(parts) > 1 else e
                   for e in part["errors"]]
        if part["reset_to_null"] is not None:
            reset_worst = max(reset_worst or 0.0, part["reset_to_null"])
    rises = [r["rise"] for r in rows if r["rise"] is not None]
    falls = [r["fall"] for r in rows if r["fall"] is not None]
    wr, wf = (max(rises) if rises else None), (max(falls) if falls else None)
    if wr is not None and wf is not None and not wr < wf:
        errors.append(f"worst rise {wr * 1e9:.4f} ns is not below worst fall {wf * 1e9:.4f} ns")
    holds = [r["hold"] for r in rows if "hold" in r]
    lows = [r["vlo"] for r in rows if r["vlo"] is not None]
    return dict(corner=corner, rows=rows, worst_rise=wr, worst_fall=wf, errors=errors,
                reset_to_null=reset_worst, ok=not errors,
                hold_ns=min(holds) if holds and None not in holds else None,
                glitch=max(lows) / vdd if holds and lows else None)


def part_dirs(work: Path, n: int) -> list[Path]:
    """Where each of n decks runs: work itself for a single deck, else work/part1 .. part<n>."""
    return [Path(work)] if n == 1 else [Path(work) / f"part{k}" for k in range(1, n + 1)]


def run_parts(decks: list[str], dirs: list[Path]) -> list:
    """Run the decks at once (ngspice processes from threads, at most one per core this
    process may use), each as dirs[k]/functional.cir; their Measurements in order. A run that
    fails raises its SimError (the runs not started yet are dropped)."""
    workers = max(1, min(len(decks), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(ngspice.run, deck, d, "functional") for deck, d in zip(decks, dirs)]
        try:
            return [f.result() for f in futs]
        except BaseException:
            for f in futs:
                f.cancel()
            raise


def check_corner(cell: str, netlist: str, corner: str, root=RUNS) -> dict:
    """Simulate one corner: each part of the schedule (deck_parts) its own deck, run at once,
    under root/<cell>/<corner> (a single deck) or root/<cell>/<corner>/part<k>; return the
    merged rows, worst delays, errors and ok. A part whose run fails raises."""
    if CELLS[cell].reset == "hold":
        return check_hold_corner(cell, netlist, corner, root)
    work = Path(root) / cell / corner
    parts = deck_parts(CELLS[cell])
    dirs = part_dirs(work, len(parts))
    if len(parts) > 1:            # a whole deck's files left from an earlier run are not this run's
        for name in ("functional.cir", "functional.log"):
            (work / name).unlink(missing_ok=True)
    built = [build_deck(cell, Path(netlist), corner, d, vectors, reset_check=k == 0)
             for k, (d, vectors) in enumerate(zip(dirs, parts))]
    vals = run_parts([deck for deck, _ in built], dirs)
    return merge_parts(corner, [judge_part(cell, corner, v, *s) for v, (_, s) in zip(vals, built)])


# where `make char` keeps each cell's sign-off result (<cell>.json; the CLI's default --json)
RESULTS_DIR = BUILD / "char" / "func"


def check(cell: str, netlist: Path | None = None, corners=CI_CORNERS, root=RUNS) -> dict[str, dict]:
    """All corners in parallel processes: {corner: result}."""
    netlist = Path(netlist) if netlist else default_netlist(cell)
    with ProcessPoolExecutor(max_workers=len(corners)) as pool:
        futs = {c: pool.submit(check_corner, cell, str(netlist), c, root) for c in corners}
        return {c: f.result() for c, f in futs.items()}


def _ns(v):
    return "   -   " if v is None else f"{v * 1e9:7.4f}"


def report(cell: str, results: dict[str, dict]) -> str:
    out = []
    for c, r in results.items():
        out.append(f"{cell} @ {c} ({CORNERS[c].vdd} V, {CORNERS[c].temp} C), "
                   f"load {K.FUNC_LOAD_PF} pF, input slew {K.FUNC_SLEW_NS} ns")
        out.append(f"  {'vector':12s} {'rail':5s} {'max hi V':>8s} {'max lo V':>8s} "
                   f"{'rise ns':>8s} {'fall ns':>8s}")
        for row in r["rows"]:
            f = lambda v: "   -    " if v is None else f"{v:8.3f}"
            out.append(f"  {row['vector']:12s} {row['rail']:5s} {f(row['vhi'])} {f(row['vlo'])} "
                       f"{_ns(row['rise']):>8s} {_ns(row['fall']):>8s}")
        if r.get("hold_ns") is not None:
            out.append(f"  evaluated value held: shortest {r['hold_ns']:.1f} ns (window "
                       f"{K.HOLD_WINDOW_NS} ns, required {K.HOLD_MIN_NS} ns); worst low-rail "
                       f"level (charge-sharing glitch) {r['glitch']:.4f} VDD (limit {K.FUNC_LOW} VDD)")
        if r.get("reset_to_null") is not None:
            out.append(f"  RESET rising -> output null: worst {_ns(r['reset_to_null'])} ns "
                       f"(stated limit {K.RESET_NULL_MAX_NS} ns)")
        out.append(f"  worst rise {_ns(r['worst_rise'])} ns, worst fall {_ns(r['worst_fall'])} ns: "
                   + ("PASS" if r["ok"] else "FAIL"))
        out += [f"  ERROR {e}" for e in r["errors"]]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=sorted(CELLS))
    ap.add_argument("--netlist", help="cell netlist (default build/pex/<cell>.spice, "
                    "else the development netlist)")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--json", help="result file (default build/char/func/<cell>.json)")
    ap.add_argument("--runs", default=str(RUNS),
                    help="decks and logs under RUNS/<cell>/<corner>/ (a split schedule's in "
                    "part<k>/ below it; default build/char/functional)")
    a = ap.parse_args(argv)
    res = check(a.cell, a.netlist, tuple(a.corner) if a.corner else CI_CORNERS, a.runs)
    print(report(a.cell, res))
    out = Path(a.json) if a.json else RESULTS_DIR / f"{a.cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    keys = ("worst_rise", "worst_fall", "reset_to_null", "ok", "errors")
    if CELLS[a.cell].style == "asdd":
        keys += ("hold_ns", "glitch")
    out.write_text(json.dumps({c: {k: r[k] for k in keys}
                               for c, r in res.items()}, indent=1))
    return 0 if all(r["ok"] for r in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
