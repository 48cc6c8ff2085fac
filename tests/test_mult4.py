"""The 4x4 signed multiplier of our cells (mult4_asdc) in Icarus: the generated netlist and the
routed netlist (with the kit's fill cells), each with the library's Verilog models compiled
twice (with their specify delays, and zero-delay), run the protocol bench of
demo/mult4/gen_bench.py: every one of the 256 operand pairs, corner operands and random ones,
null before each, P against Python's integer product. A damaged RREG model (RESET ignored)
must make the bench fail. A generator-level check evaluates the netlist's logic for every
operand pair, and the kit block's RTL is checked against the same products."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from asdlib import BUILD, ROOT
from cases.icarus import run_bench
from cases.rreg_model_damage import rreg_without_reset
from conftest import make_target

sys.path.insert(0, str(ROOT / "demo" / "mult4"))
import gen_bench  # noqa: E402
import gen_netlist  # noqa: E402

N = 4
# the logic of cells the generator may use before the library has them (by function only)
XOR_LIKE = {"asdc_xor2_1": type("S", (), {"inputs": ("A", "B"), "func": staticmethod(lambda a, b: (a ^ b,))}),
            "asdc_fasum_1": type("S", (), {"inputs": ("A", "B", "C"),
                                           "func": staticmethod(lambda a, b, c: (a ^ b ^ c,))})}
TOP = f"mult{N}_asdc"
WORK = BUILD / TOP / "icarus"
MODELS = ROOT / "lib" / "whetra_asd.v"
KIT_V = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RES = BUILD / TOP / "results" / "ihp-sg13g2" / TOP / "base"


def _bench():
    return gen_bench.bench(N, gen_bench.vectors(N, 64, True, seed=4))


def _run(sources, tag, specify):
    """Compile sources + bench (with -gspecify when asked) and return what vvp printed."""
    work = WORK / tag
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(_bench())
    exe = work / "tb.vvp"
    flags = ["-gspecify"] if specify else []
    p = subprocess.run(["iverilog", *flags, "-o", str(exe), *map(str, sources), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout


def _ok(out):
    return "ALL_PASS" in out and "MISMATCH" not in out


@pytest.mark.parametrize("sum_cell", ["fasum", "xor2"])
def test_generator_logic(sum_cell):
    """The netlist the generator builds computes the signed product for every operand pair
    (its cells evaluated by their logic functions; the R cells and RREGs pass values)."""
    bld, prod = gen_netlist.build_with_cuts(N, sum_cell=sum_cell)
    gen_netlist.buffer_fanout(bld)
    from asdlib.cells import CELLS
    for a in range(1 << N):
        for b in range(1 << N):
            val = {f"A{i}": (a >> i) & 1 for i in range(N)}
            val.update({f"B{i}": (b >> i) & 1 for i in range(N)})
            get = lambda s: s if isinstance(s, int) else val[s.net] ^ s.inv
            todo = list(bld.cells)
            while todo:
                rest = [c for c in todo if any(not isinstance(x, int) and x.net not in val
                                               for x in c[2].values())]
                for cell, _, ins, outs, _ in (c for c in todo if c not in rest):
                    spec = CELLS.get(cell) or XOR_LIKE[cell]
                    (o,) = outs.values()
                    val[o.net] = spec.func(*(get(ins[p]) for p in spec.inputs))[0]
                assert len(rest) < len(todo)
                todo = rest
            got = sum(get(s) << i for i, s in enumerate(prod))
            assert got == gen_bench.product(a, b, N), (a, b, got)


@pytest.mark.parametrize("specify", [True, False], ids=["specify", "zero-delay"])
def test_netlist_icarus(specify):
    net = make_target(BUILD / TOP / f"{TOP}.v")
    out = _run([MODELS, net], f"netlist_{'sdf' if specify else 'zero'}", specify)
    assert _ok(out), out[-2000:]


@pytest.mark.parametrize("specify", [True, False], ids=["specify", "zero-delay"])
def test_routed_icarus(specify):
    routed = make_target(RES / "6_final.v")
    kit = [KIT_V / "sg13g2_udp.v", KIT_V / "sg13g2_stdcell.v"]   # the cells use the UDPs
    out = _run([MODELS, *kit, routed], f"routed_{'sdf' if specify else 'zero'}", specify)
    assert _ok(out), out[-2000:]


def test_damaged_rreg_fails():
    """The RREG with its RESET device removed (its model's latches set, never cleared): the
    block's output goes wrong ({1,1} or a stale value) and the bench says so."""
    net = make_target(BUILD / TOP / f"{TOP}.v")
    bad = rreg_without_reset(MODELS, WORK / "no_reset" / "models.v")
    out = _run([bad, net], "no_reset", False)
    assert "MISMATCH" in out and "ALL_PASS" not in out, out[-2000:]
