"""Shared pieces of the multiplier tests (tests/test_mult4.py, tests/test_mult8.py,
tests/test_mult_gates.py): the logic of the generated netlist evaluated cell by cell
(demo/mult4/gen_netlist.py, any width), the Icarus runs of the protocol bench
(demo/mult4/gen_bench.py) against a set of Verilog sources, with or without the models' specify
delays, through the runner `make mult<N>` uses on the routed block (demo/mult4/icarus_bench.py),
and stand-in inputs of the block gates: an ngspice log of the routed-block deck
(demo/mult4/spice.py) with every measurement of a passing run, and a kit-cell netlist of the
kit twin's RTL synthesised by yosys (for the zero-delay bench of demo/mult4/kit_icarus.py
without the ORFS run of the routed twin)."""
import os
import subprocess
import sys
from pathlib import Path

from asdlib import ROOT

sys.path.insert(0, str(ROOT / "demo" / "mult4"))
import cycle  # noqa: E402
import gen_bench  # noqa: E402
import gen_kit_rtl  # noqa: E402
import gen_netlist  # noqa: E402
import icarus_bench  # noqa: E402
import kit_icarus  # noqa: E402
import report as mult_report  # noqa: E402
import spice as mult_spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_V = KIT / "verilog"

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


def spice_log(n: int, values: dict | None = None, drop=()) -> str:
    """A stand-in ngspice log of demo/mult4/spice.py's deck of width n: every measurement as a
    passing run prints it (delays 1 ns, high rails at VDD, low rails at 0, 2 pC per cycle),
    `values` overriding some, the names in `drop` left out."""
    from asdlib.corners import CORNERS
    vdd = CORNERS[mult_spice.CORNER].vdd
    default = {"e": 1e-9, "h": vdd, "l": 0.0, "n": 1e-9, "q": -2e-12}
    L = ["  Measurements for Transient Analysis"]
    for kind, names in mult_spice.measure_names(n, mult_spice.schedule(n)).items():
        for x in names:
            if x not in drop:
                L.append(f"{x:<20}=  {(values or {}).get(x, default[kind]):e}")
    return "\n".join(L) + "\n"


def kit_cells_netlist(n: int, work: Path) -> Path:
    """The kit twin's RTL (demo/mult4/gen_kit_rtl.py) synthesised by yosys into the kit's cells
    (tt Liberty), as a stand-in for the routed twin: work/mult<n>_kit_syn.v."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    rtl = work / f"mult{n}_kit.v"
    rtl.write_text(gen_kit_rtl.rtl(n))
    lib = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    out = work / f"mult{n}_kit_syn.v"
    ys = (f"read_verilog {rtl}; synth -top mult{n}_kit -flatten; abc -liberty {lib}; "
          f"opt_clean; write_verilog -noattr {out}")
    p = subprocess.run(["yosys", "-q", "-p", ys], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"yosys did not synthesise the kit twin:\n{(p.stdout + p.stderr)[-3000:]}")
    return out
