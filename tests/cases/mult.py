"""Shared pieces of the multiplier tests (tests/test_mult4.py, tests/test_mult8.py): the logic
of the generated netlist evaluated cell by cell (demo/mult4/gen_netlist.py, any width), and
the Icarus runs of the protocol bench (demo/mult4/gen_bench.py) against a set of Verilog
sources, with or without the models' specify delays, through the runner `make mult<N>` uses on
the routed block (demo/mult4/icarus_bench.py)."""
import sys
from pathlib import Path

from asdlib import ROOT

sys.path.insert(0, str(ROOT / "demo" / "mult4"))
import gen_bench  # noqa: E402
import gen_netlist  # noqa: E402
import icarus_bench  # noqa: E402
import report as mult_report  # noqa: E402

def generated_logic(n: int):
    """A function (a, b) -> the 2N-bit code the generated netlist computes for the operand
    codes a, b: its cells evaluated by their logic functions in dependency order (the R cells
    and RREGs pass values); the order is found once, failing on a loop or a dangling input."""
    from asdlib.cells import CELLS
    bld, prod = gen_netlist.build_with_cuts(n)
    gen_netlist.buffer_fanout(bld)
    known = {f"{x}{i}" for x in "AB" for i in range(n)}
    order, todo = [], list(bld.cells)
    while todo:
        ready = [c for c in todo if all(isinstance(x, int) or x.net in known for x in c[2].values())]
        assert ready, f"{len(todo)} cells never get their inputs"
        for c in ready:
            order.append(c)
            known.update(s.net for s in c[3].values())
        todo = [c for c in todo if c not in ready]
    specs = [(CELLS[cell], ins, outs) for cell, _, ins, outs, _ in order]

    def logic(a: int, b: int) -> int:
        val = {f"A{i}": (a >> i) & 1 for i in range(n)}
        val.update({f"B{i}": (b >> i) & 1 for i in range(n)})
        get = lambda s: s if isinstance(s, int) else val[s.net] ^ s.inv
        for spec, ins, outs in specs:
            (o,) = outs.values()
            val[o.net] = spec.func(*(get(ins[p]) for p in spec.inputs))[0]
        return sum(get(s) << i for i, s in enumerate(prod))
    return logic


def run_icarus(work: Path, bench: str, sources, specify: bool) -> str:
    """The routed bench's runner (demo/mult4/icarus_bench.py): compile sources + bench under
    work and return what vvp printed; a source that does not compile raises CompileError."""
    return icarus_bench.run_icarus(work, bench, sources, specify)


passed = icarus_bench.passed
