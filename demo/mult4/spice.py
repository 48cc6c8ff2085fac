"""ngspice on the routed mult<N>_asdc at tt: its cells as Magic-extracted (build/pex/<cell>.spice,
with their own RC), connected as the routed netlist says (results/.../6_final.v; fill cells
have no devices and are left out), each routed net loaded with its total capacitance from the
flow's SPEF (lumped to ground). A few vectors run the block's protocol at 100 MHz (each 10 ns
cycle: RESET = 1 with the inputs null for the first half, RESET = 0 with the inputs valid for
the second); measured per vector: evaluation delay (inputs valid, 50 %, to the last product
rail that rises crossing 50 %), null delay (RESET rising to the last product rail falling),
energy per operation (VDD current integrated over the cycle). P is checked against the
product: each rail that should be high above FUNC_HIGH VDD, each that should be low below
FUNC_LOW VDD (asdlib/char/config.py, from spec.toml). The measurements are read from the ngspice
log (`measurements`): every one the deck asks for must be there, a value or a failure that
ngspice reports; one absent or garbled is a SimError naming it, as is a failed level or energy
measurement (those fail only on a run cut short), so none drops out of a worst case or the mean.
A delay measurement that failed (a rail that never crossed 50 %) is a wrong vector.
Output: a JSON file. CLI: python demo/mult4/spice.py ROUTED.v SPEF --out J [--width N]
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from asdlib import BUILD  # noqa: E402
from asdlib.cells import CELLS  # noqa: E402
from asdlib.char import ngspice  # noqa: E402
from asdlib.char.config import FUNC_HIGH, FUNC_LOW  # noqa: E402
from asdlib.char.netlist import PEX_DIR, sim_copy, subckt_ports  # noqa: E402
from asdlib.corners import CORNERS  # noqa: E402
import gen_bench  # noqa: E402

CORNER = "tt"
PERIOD_NS = 10.0          # 100 MHz
SLEW_NS = 0.1             # input and RESET edges, 20-80 %
OUT_LOAD_PF = 0.005
EXTRA_VECTORS = ((-93, 77), (85, -42))   # full-width operands, used where the width holds them


def vectors(n: int) -> list[tuple[int, int]]:
    """The signed operand pairs simulated: the most negative and most positive operands against
    each other, -1 x -1 and small ones, then EXTRA_VECTORS that fit in n bits."""
    mn, mx = -(1 << (n - 1)), (1 << (n - 1)) - 1
    vs = [(mn, mn), (mx, mn), (5, 3), (-1, -1), (mn, mx), (6, -5)]
    return vs + [(a, b) for a, b in EXTRA_VECTORS if mn <= min(a, b) and max(a, b) <= mx]


def _node(name: str) -> str:
    return re.sub(r"[\[\]\\]", "_", name.strip()).rstrip("_") if "[" in name else name.strip()


def read_routed(path: Path):
    """[(cell, instance, {pin: net})] of our cells in a routed structural netlist."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    alias = {}
    for m in re.finditer(r"assign\s+(\S+)\s*=\s*(\S+)\s*;", text):
        alias[_node(m.group(1))] = _node(m.group(2))
    insts = []
    for m in re.finditer(r"(\w+)\s+(\\?\S+)\s*\((\s*\..*?)\)\s*;", text, re.S):
        cell, inst, body = m.groups()
        if cell not in CELLS:
            continue
        pins = {p: _node(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body)}
        insts.append((cell, _node(inst), pins))
    return insts, alias


def read_spef_caps(path: Path) -> dict[str, float]:
    """{net: total capacitance in pF} from a SPEF's *D_NET lines (its *C_UNIT honoured)."""
    text = Path(path).read_text()
    unit = 1.0
    m = re.search(r"\*C_UNIT\s+([0-9.]+)\s+(\w+)", text)
    if m:
        unit = float(m.group(1)) * {"PF": 1.0, "FF": 1e-3}[m.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)", text[:text.find("*PORTS") if "*PORTS" in text else len(text)], re.M))
    caps = {}
    for m in re.finditer(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)", text, re.M):
        ref = m.group(1)
        name = names.get(ref.lstrip("*"), ref) if ref.startswith("*") else ref
        caps[_node(name.replace("\\", ""))] = float(m.group(2)) * unit
    return caps


def schedule(n: int) -> list[tuple]:
    """[(a, b, product code, RESET rise ns, inputs valid ns)] per simulated vector."""
    sched = []
    for k, (a, b) in enumerate(vectors(n)):
        t0 = k * PERIOD_NS + 0.5          # RESET rises (null phase)
        tv = t0 + PERIOD_NS / 2           # RESET falls, inputs valid
        sched.append((a, b, gen_bench.product(a % (1 << n), b % (1 << n), n), t0, tv))
    return sched


def measure_names(n: int, sched) -> dict[str, list[str]]:
    """The deck's measurements by kind: evaluation delay (e<k>_<bit>), high level (h), low
    rail's maximum (l), null delay (n, from the second vector on), energy (q<k>)."""
    m, ks = 2 * n, range(len(sched))
    return {"e": [f"e{k}_{i}" for k in ks for i in range(m)],
            "h": [f"h{k}_{i}" for k in ks for i in range(m)],
            "l": [f"l{k}_{i}" for k in ks for i in range(m)],
            "n": [f"n{k}_{i}" for k in ks if k > 0 for i in range(m)],
            "q": [f"q{k}" for k in ks]}


_MEAS = re.compile(r"^\s*([a-z]\d+(?:_\d+)?)\s*=\s*(\S+)", re.I)
_FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+([a-z]\d+(?:_\d+)?)\s.*\bfailed!", re.I)


def measurements(log: str, names) -> tuple[dict[str, float], set[str]]:
    """({name: value}, {names ngspice reports failed}) of the measurements `names` in an ngspice
    log; a name with neither, or with a value that is no number, is a SimError naming it."""
    want = set(names)
    vals, failed, garbled = {}, set(), []
    for line in log.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() in want:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                garbled.append(line.strip())
            continue
        m = _FAILED.match(line)
        if m and m.group(1).lower() in want:
            failed.add(m.group(1).lower())
    missing = sorted(want - set(vals) - failed)
    if garbled or missing:
        raise ngspice.SimError("ngspice log: " + "; ".join(
            ([f"measurement(s) missing: {', '.join(missing[:12])}"
              + (f" and {len(missing) - 12} more" if len(missing) > 12 else "")] if missing else [])
            + [f"garbled: {g}" for g in garbled[:5]]))
    return vals, failed


def results(n: int, sched, log: str, wall: float) -> dict:
    """The JSON result from an ngspice log of the deck (see the module doc)."""
    names = measure_names(n, sched)
    vals, failed = measurements(log, [x for v in names.values() for x in v])
    broken = sorted(x for kind in "hlq" for x in names[kind] if x in failed)
    if broken:
        raise ngspice.SimError(f"ngspice log: level / energy measurement(s) failed (a run cut "
                               f"short?): {', '.join(broken[:12])}")
    vdd = CORNERS[CORNER].vdd
    m = 2 * n
    evals, nulls, energies, errors = [], [], [], []
    for k, (a, b, p, t0, tv) in enumerate(sched):
        e = [vals.get(f"e{k}_{i}") for i in range(m)]
        if any(x is None for x in e) or any(vals[f"h{k}_{i}"] < FUNC_HIGH * vdd for i in range(m)) \
                or any(vals[f"l{k}_{i}"] > FUNC_LOW * vdd for i in range(m)):
            errors.append(f"{a} x {b}: P is not {p} (rails did not evaluate cleanly)")
        else:
            evals.append(max(e))
        if k > 0:
            nd = [vals.get(f"n{k}_{i}") for i in range(m)]
            if any(x is None for x in nd):
                errors.append(f"before {a} x {b}: P did not return to null")
            else:
                nulls.append(max(nd))
            energies.append(-vals[f"q{k}"] * vdd)    # the first cycle holds the start-up
    res = {"vectors": [f"{a} x {b}" for a, b, *_ in sched],
           "evaluation delay worst ns": round(max(evals) * 1e9, 4) if evals else None,
           "null delay worst ns": round(max(nulls) * 1e9, 4) if nulls else None,
           "energy per operation pJ (100 MHz, mean)": round(sum(energies) / len(energies) * 1e12, 3),
           "errors": errors,
           "ngspice wall time s": round(wall)}
    if evals and nulls:
        res["cycle time ns (worst null + worst evaluation)"] = round((max(evals) + max(nulls)) * 1e9, 4)
    return res


def deck(n: int, routed: Path, spef: Path, work: Path):
    insts, alias = read_routed(routed)
    if not insts:
        raise ValueError(f"{routed}: no cell of ours found")
    caps = read_spef_caps(spef)
    vdd = CORNERS[CORNER].vdd
    used = sorted({c for c, _, _ in insts})
    copies = [sim_copy(PEX_DIR / f"{c}.spice", work / f"{c}.spice") for c in used]
    ports = {c: subckt_ports(PEX_DIR / f"{c}.spice", c) for c in used}
    L = [ngspice.header(CORNER, copies[0], f"mult{n}_asdc routed, extracted cells + SPEF caps")]
    L += [f".include {p.resolve()}" for p in copies[1:]]
    L.append(f"vdd vdd 0 {vdd}")
    net = lambda x: alias.get(x, x)
    for cell, inst, pins in insts:
        nodes = {p: net(v) for p, v in pins.items()}
        nodes.update(VDD="vdd", VSS="0")
        L.append(f"X{inst} " + " ".join(nodes[p] for p in ports[cell]) + f" {cell}")
    for name, c in sorted(caps.items()):
        if c > 0 and name not in ("VDD", "VSS"):
            L.append(f"cw_{name} {net(name)} 0 {c:.6g}p")
    m = 2 * n
    outs = [f"P_{r}_{i}" for r in "TF" for i in range(m)]
    L += [f"cl_{o} {net(o)} 0 {OUT_LOAD_PF}p" for o in outs]
    ramp = SLEW_NS / 0.6
    half = PERIOD_NS / 2
    waves = {f"{x}_{r}_{i}": [(0.0, 0.0)] for x in "AB" for r in "TF" for i in range(n)}
    waves["RESET"] = [(0.0, vdd)]
    sched = schedule(n)
    for a, b, p, t0, tv in sched:
        au, bu = a % (1 << n), b % (1 << n)
        waves["RESET"] += [(t0, 0.0), (t0 + ramp, vdd), (tv, vdd), (tv + ramp, 0.0)]
        for x, v in (("A", au), ("B", bu)):
            for i in range(n):
                rail = "T" if (v >> i) & 1 else "F"
                waves[f"{x}_{rail}_{i}"] += [(tv, 0.0), (tv + ramp, vdd), (tv + half - 0.2, vdd),
                                             (tv + half - 0.2 + ramp, 0.0)]
    for name, pts in waves.items():
        pwl = " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts)
        L.append(f"v_{name} {net(name)} 0 PWL({pwl})")
    meas = []
    mid = vdd / 2
    for k, (a, b, p, t0, tv) in enumerate(sched):
        for i in range(m):
            hi = f"P_{'T' if (p >> i) & 1 else 'F'}_{i}"
            lo = f"P_{'F' if (p >> i) & 1 else 'T'}_{i}"
            L += [f".meas tran e{k}_{i} TRIG AT={tv + ramp / 2:.4f}n TARG v({net(hi)}) VAL={mid} RISE=1 TD={tv:.4f}n",
                  f".meas tran h{k}_{i} FIND v({net(hi)}) AT={tv + half - 0.3:.4f}n",
                  f".meas tran l{k}_{i} MAX v({net(lo)}) FROM={tv:.4f}n TO={tv + half - 0.3:.4f}n"]
            if k > 0:
                L.append(f".meas tran n{k}_{i} TRIG AT={t0 + ramp / 2:.4f}n TARG v({net(hi_prev[i])}) "
                         f"VAL={mid} FALL=1 TD={t0:.4f}n")
            meas.append((k, i))
        hi_prev = {i: f"P_{'T' if (p >> i) & 1 else 'F'}_{i}" for i in range(m)}
        L.append(f".meas tran q{k} INTEG i(vdd) FROM={t0:.4f}n TO={t0 + PERIOD_NS:.4f}n")
    tstop = len(sched) * PERIOD_NS + 0.5
    L += [f".tran 0.005n {tstop}n 0 0.02n", ".end", ""]
    return "\n".join(L), sched


def run(n: int, routed: Path, spef: Path) -> dict:
    work = BUILD / f"mult{n}_asdc" / "spice"
    text, sched = deck(n, routed, spef, work)
    t0 = time.monotonic()
    ngspice.run(text, work, "mult")
    wall = time.monotonic() - t0
    return results(n, sched, (work / "mult.log").read_text(), wall)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("routed")
    ap.add_argument("spef")
    ap.add_argument("--out", required=True)
    ap.add_argument("--width", type=int, default=4)
    a = ap.parse_args(argv)
    res = run(a.width, Path(a.routed), Path(a.spef))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps(res, indent=1))
    print(json.dumps(res, indent=1))
    return 0 if not res["errors"] else 1


if __name__ == "__main__":
    sys.exit(main())
