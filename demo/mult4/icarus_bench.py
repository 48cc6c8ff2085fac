"""Runs the sign-off protocol bench of mult<N>_asdc (demo/mult4/gen_bench.py, its vectors
gen_bench.protocol_vectors(N)) in Icarus on a netlist of the block with the given Verilog
sources (the library's models; for a routed netlist also the kit's models of its fill cells),
twice: with the models' specify delays (-gspecify) and zero-delay. Writes a JSON result and
exits 1 unless both runs print ALL_PASS (for every vector) and no MISMATCH; a source that does
not compile is a CompileError naming iverilog's output, and a run that ends without the bench's
one verdict line (vvp failing, or the run cut short) or with one that contradicts itself is a
BenchError: neither ever reads as a pass.
CLI: python demo/mult4/icarus_bench.py SOURCE.v [SOURCE.v ...] --width N --out J [--work DIR]
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_bench  # noqa: E402

MODES = {"specify": True, "zero-delay": False}


class CompileError(RuntimeError):
    """iverilog did not compile the sources and the bench."""


class BenchError(RuntimeError):
    """vvp failed, or its output holds no verdict of the bench, or one that contradicts itself."""


def run_icarus(work: Path, bench: str, sources, specify: bool) -> str:
    """Compile sources + bench (with -gspecify when asked) under work and return what vvp
    printed."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(bench)
    exe = work / "tb.vvp"
    flags = ["-gspecify"] if specify else []
    p = subprocess.run(["iverilog", *flags, "-o", str(exe), *map(str, sources), str(tb)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise CompileError(f"iverilog failed on {[str(s) for s in sources]}:\n{p.stderr[-3000:]}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise BenchError(f"vvp failed (rc {r.returncode}) on {exe}:\n{(r.stdout + r.stderr)[-3000:]}")
    return r.stdout


def passed(out: str, vectors: int | None = None) -> bool:
    """The bench's verdict from what vvp printed: True for its one ALL_PASS line (for `vectors`
    vectors, where given) with no MISMATCH, False for its one FAILED line; anything else (no
    verdict, two, ALL_PASS beside a MISMATCH or for another vector count) is a BenchError."""
    lines = out.splitlines()
    verdicts = [l for l in lines if l.startswith(("ALL_PASS", "FAILED"))]
    mismatch = any("MISMATCH" in l for l in lines)
    if len(verdicts) != 1:
        raise BenchError(f"the bench printed {len(verdicts)} verdict lines (one expected): "
                         f"{verdicts[:3] or (lines[-3:] if lines else 'nothing')}")
    if verdicts[0].startswith("FAILED"):
        return False
    if mismatch:
        raise BenchError(f"the bench printed {verdicts[0]!r} beside a MISMATCH line")
    if vectors is not None and verdicts[0].split()[:3] != ["ALL_PASS", str(vectors), "vectors"]:
        raise BenchError(f"the bench printed {verdicts[0]!r}, for {vectors} vectors")
    return True


def summary(out: str, vectors: int) -> dict:
    """{passed (the verdict, `passed`), mismatches (the first 10 MISMATCH lines), last: the
    bench's one ALL_PASS / FAILED line} of what vvp printed."""
    ok = passed(out, vectors)
    lines = out.splitlines()
    return dict(passed=ok, mismatches=[l for l in lines if "MISMATCH" in l][:10],
                last=next(l for l in lines if l.startswith(("ALL_PASS", "FAILED"))))


def run(n: int, sources, work: Path) -> dict:
    """{width, vectors, sources, runs: {mode: summary(...)}}."""
    vecs = gen_bench.protocol_vectors(n)
    bench = gen_bench.bench(n, vecs)
    runs = {mode: summary(run_icarus(Path(work) / mode, bench, sources, specify), len(vecs))
            for mode, specify in MODES.items()}
    return dict(width=n, vectors=len(vecs), sources=[str(s) for s in sources], runs=runs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("sources", nargs="+", help="Verilog: models, then the block's netlist")
    ap.add_argument("--width", type=int, required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", help="bench folder (default: <out without .json>_work)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    res = run(a.width, a.sources, Path(a.work) if a.work else out.with_suffix("").with_name(out.stem + "_work"))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    for mode, r in res["runs"].items():
        print(f"mult{a.width} {mode}: {'PASS' if r['passed'] else 'FAIL'} ({r['last']})"
              + "".join(f"\n  {m}" for m in r["mismatches"]))
    return 0 if all(r["passed"] for r in res["runs"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
