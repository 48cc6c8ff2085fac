"""Runs the kit twin `mult<N>_kit` (demo/mult4/gen_kit_rtl.py, routed by ORFS from the kit's
cells) in Icarus zero-delay: from the kit's Verilog models (sg13g2_stdcell.v, sg13g2_udp.v) it
writes a copy of sg13g2_stdcell.v with every `specify ... endspecify` block removed
(`nodelay`; the copy lies under build/, never in the repository), then compiles that copy, the
kit's primitives and the block's netlist with a single-rail bench of the same vectors as our
block's sign-off bench (gen_bench.protocol_vectors(N)): each vector applied for STEP_NS, P
checked against Python's integer product, one MISMATCH line per wrong product, ALL_PASS / FAILED
n at the end. The verdict is demo/mult4/icarus_bench.py's: a source that does not compile
(CompileError) or a run without the bench's one verdict line (BenchError) is an error; models
with no specify block to remove, or with one left, are an error too. Writes a JSON result and
exits 1 unless the bench printed ALL_PASS for every vector.
CLI: python demo/mult4/kit_icarus.py KIT_STDCELL.v KIT_UDP.v NETLIST.v --width N
     --models-out NODELAY.v --out J [--work DIR]
"""
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_bench  # noqa: E402
import icarus_bench  # noqa: E402

STEP_NS = 20          # each vector's time: the zero-delay run settles at once
SPECIFY = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n", re.S | re.M)


def nodelay(models: Path, out: Path) -> int:
    """Write `models` without their specify blocks to `out`; return how many were removed."""
    text = Path(models).read_text()
    modules = len(re.findall(r"^\s*module\s", text, re.M))
    copy, removed = SPECIFY.subn("", text)
    if removed == 0:
        raise ValueError(f"{models}: no specify block (not the kit's timed models)")
    if re.search(r"\b(end)?specify\b", copy):
        raise ValueError(f"{models}: a specify keyword is left after removing {removed} blocks "
                         "(an unmatched or nested block)")
    if len(re.findall(r"^\s*module\s", copy, re.M)) != modules:
        raise ValueError(f"{models}: removing the specify blocks changed the module count")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"// {Path(models).name} without its specify blocks (zero-delay), written by "
                   "demo/mult4/kit_icarus.py\n" + copy)
    return removed


def bench(n: int, vecs, top: str | None = None, step: float = STEP_NS) -> str:
    """A single-rail bench of the kit twin (ports A, B, P)."""
    top = top or f"mult{n}_kit"
    m = 2 * n
    L = ["`timescale 1ns/1ps", "module tb;",
         f"  reg [{n - 1}:0] A, B;", f"  wire [{m - 1}:0] P;",
         f"  {top} dut (.A(A), .B(B), .P(P));",
         "  integer errors = 0;",
         f"  task apply(input [{n - 1}:0] a, input [{n - 1}:0] b, input [{m - 1}:0] p); begin",
         f"    A = a; B = b; #{step};",
         "    if (P !== p) begin errors = errors + 1;",
         "      $display(\"MISMATCH %0d x %0d: P=%b expected %b\", a, b, P, p); end",
         "  end endtask",
         "  initial begin"]
    L += [f"    apply({n}'d{a}, {n}'d{b}, {m}'d{gen_bench.product(a, b, n)});" for a, b in vecs]
    L += ["    if (errors == 0) $display(\"ALL_PASS %0d vectors\", " + str(len(vecs)) + ");",
          "    else $display(\"FAILED %0d\", errors);", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def run(n: int, sources, work: Path) -> dict:
    """The zero-delay bench on sources (the no-delay models, the kit's primitives, the netlist):
    {width, vectors, sources, passed, mismatches (first 10), last: the verdict line}."""
    vecs = gen_bench.protocol_vectors(n)
    out = icarus_bench.run_icarus(work, bench(n, vecs), sources, specify=False)
    return dict(width=n, vectors=len(vecs), sources=[str(s) for s in sources],
                **icarus_bench.summary(out, len(vecs)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("stdcell", help="the kit's sg13g2_stdcell.v")
    ap.add_argument("udp", help="the kit's sg13g2_udp.v")
    ap.add_argument("netlist", help="the kit twin's netlist (routed: results/.../6_final.v)")
    ap.add_argument("--width", type=int, required=True)
    ap.add_argument("--models-out", required=True, help="where the no-delay copy is written")
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", help="bench folder (default: <out without .json>_work)")
    a = ap.parse_args(argv)
    removed = nodelay(Path(a.stdcell), Path(a.models_out))
    out = Path(a.out)
    res = run(a.width, [Path(a.models_out), Path(a.udp), Path(a.netlist)],
              Path(a.work) if a.work else out.with_suffix("").with_name(out.stem + "_work"))
    res["specify_blocks_removed"] = removed
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    print(f"mult{a.width}_kit zero-delay: {'PASS' if res['passed'] else 'FAIL'} ({res['last']})"
          + "".join(f"\n  {m}" for m in res["mismatches"]))
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
