"""Measures the cycle time of mult<N>_asdc in Icarus with the library's Verilog models and
their specify delays (the tt Liberty tables at the middle slew and load), for the two ways of
operating it (docs/mult4.md): the block's protocol with one RESET (a null phase, then a valid
phase) and the overlapped operation of the two halves the RREG cut allows (the split-RESET
netlist: three phases, the middle one a fixed CAPTURE_NS). Each searched phase's shortest
length at which every vector still passes is found by bisection (to RESOLUTION_NS) with the
other phase held long; the cycle is their sum, checked again with all phases at their found
lengths (and lengthened together by RESOLUTION_NS steps until that passes). Each run is
demo/mult4/icarus_bench.py's: a source that does not compile (CompileError) or a run without
the bench's verdict (BenchError) stops the measurement, never reads as a phase too short; a
bench that fails even with every phase LONG_NS is an error too.
Output: a JSON file. CLI: python demo/mult4/cycle.py MODELS.v NETLIST.v SPLIT.v --out J [--width N]
"""
import argparse
import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_bench  # noqa: E402
import icarus_bench  # noqa: E402
from asdlib import TMP  # noqa: E402

RESOLUTION_NS = 0.01
LONG_NS = 10.0
CAPTURE_NS = 0.2        # overlapped operation: the inputs stay valid this long after the
                        # RREG cut is released, so the RREGs take the value before the input
                        # half's null wave reaches them (longer than an RREG's set delay)


def passes(models: Path, netlist: Path, bench: str, work: Path, vectors: int) -> bool:
    """The bench on models + netlist with the models' specify delays: its verdict
    (icarus_bench.passed: CompileError / BenchError where there is none)."""
    out = icarus_bench.run_icarus(work, bench, [models, netlist], specify=True)
    return icarus_bench.passed(out, vectors)


def shortest(ok, hi: float = LONG_NS) -> float:
    """Smallest t in (0, hi] with ok(t), assuming ok is monotone in t."""
    if not ok(hi):
        raise RuntimeError(f"fails even at {hi} ns")
    lo = 0.0
    while hi - lo > RESOLUTION_NS:
        mid = round((lo + hi) / 2, 4)
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return round(hi, 3)


def measure(models: Path, netlist: Path, split: Path, n: int) -> dict:
    vecs = gen_bench.vectors(n, 32, n <= 4, seed=7)
    TMP.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=TMP) as d:
        w = Path(d)
        single = lambda tn, tv: passes(models, netlist, gen_bench.bench(n, vecs, step=tv, t_null=tn),
                                       w, len(vecs))
        t_null = shortest(lambda t: single(t, LONG_NS))
        t_valid = shortest(lambda t: single(LONG_NS, t))
        pipe = lambda a, b, c: passes(models, split, gen_bench.pipeline_bench(n, vecs, a, b, c), w,
                                      len(vecs))
        t1 = shortest(lambda t: pipe(t, CAPTURE_NS, LONG_NS))
        t3 = shortest(lambda t: pipe(LONG_NS, CAPTURE_NS, t))
        extra = 0.0
        while not (single(t_null + extra, t_valid + extra) and pipe(t1 + extra, CAPTURE_NS, t3 + extra)):
            extra = round(extra + RESOLUTION_NS, 3)
            if extra > 1.0:
                raise RuntimeError("the phases found alone do not hold together")
        t_null, t_valid, t1, t3 = (round(t + extra, 3) for t in (t_null, t_valid, t1, t3))
        t2 = CAPTURE_NS
    return dict(vectors=len(vecs), null_phase_ns=t_null, valid_phase_ns=t_valid,
                cycle_one_reset_ns=round(t_null + t_valid, 3),
                phase1_ns=t1, phase2_ns=t2, phase3_ns=t3, cycle_overlapped_ns=round(t1 + t2 + t3, 3),
                lengthened_together_ns=extra)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("models")
    ap.add_argument("netlist")
    ap.add_argument("split")
    ap.add_argument("--out", required=True)
    ap.add_argument("--width", type=int, default=4)
    a = ap.parse_args(argv)
    res = measure(Path(a.models), Path(a.netlist), Path(a.split), a.width)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps(res, indent=1))
    print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
