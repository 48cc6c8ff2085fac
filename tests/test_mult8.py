"""The 8x8 signed multiplier of our cells (mult8_asdc, `make mult8`) in Icarus, from the same
generator and bench as mult4 (demo/mult4/gen_netlist.py, demo/mult4/gen_bench.py, width 8):
corner operands (-128, 127, 0, -1, 1 against each other) and random ones, null before each,
P against Python's integer product, with the library's Verilog models built under build/lib
(`make buildviews`) compiled with their specify delays and zero-delay, on the generated
netlist. The routed 8x8 is `make mult8`'s (not `make test`'s or CI's): that target runs the
same bench on its routed netlist (demo/mult4/icarus_bench.py, build/mult8_asdc/
routed_icarus.json) and fails on a mismatch; the Makefile must list that run under `mult8`. A
damaged RREG model must make the bench fail; the generator's logic is checked on the same
vectors, and its Wallace tree must take no more stages than the Wallace bound."""
import subprocess

import pytest

from asdlib import BUILD, ROOT
from cases.mult import gen_bench, gen_netlist, generated_logic, passed, run_icarus
from cases.rreg_model_damage import rreg_without_reset
from conftest import WORK_ROOT, make_target

N = 8
TOP = f"mult{N}_asdc"
WORK = WORK_ROOT / "test_mult8"   # Icarus benches (not make's block folder build/<TOP>)
MODELS = BUILD / "lib" / "whetra_asd.v"
RES = BUILD / TOP / "results" / "ihp-sg13g2" / TOP / "base"


def _vectors():
    return gen_bench.protocol_vectors(N)


def _run(sources, tag, specify):
    return run_icarus(WORK / tag, gen_bench.bench(N, _vectors()), sources, specify)


def test_vectors_hold_the_corners():
    """The bench's vectors include the corner operands the protocol asks for."""
    vs = set(_vectors())
    for a, b in ((0x80, 0x80), (0x80, 0x7F), (0, 0x80), (0xFF, 0xFF), (0xFF, 0x80), (0, 0)):
        assert (a, b) in vs
    assert gen_bench.product(0x80, 0x80, N) == 1 << 14
    assert gen_bench.product(0x80, 0x7F, N) == (-128 * 127) % (1 << 16)


@pytest.mark.parametrize("n", [4, 8, 16])
def test_wallace_stages(n):
    """The generator's tree reduces the partial products in as many stages as the Wallace
    bound (rows in threes: 8 -> 6 -> 4 -> 3 -> 2), so no carry ripples stage after stage."""
    _, stages = gen_netlist.build(n)
    bound, h = 0, n
    while h > 2:
        h, bound = gen_netlist.stage_target(h), bound + 1
    assert [gen_netlist.height(s) for s in stages][0] == n
    assert len(stages) - 1 == bound, [gen_netlist.height(s) for s in stages]


def test_generator_logic():
    logic = generated_logic(N)
    for a, b in _vectors():
        assert logic(a, b) == gen_bench.product(a, b, N), (a, b)


@pytest.mark.parametrize("specify", [True, False], ids=["specify", "zero-delay"])
def test_netlist_icarus(specify):
    models = make_target(MODELS)
    net = make_target(BUILD / TOP / f"{TOP}.v")
    out = _run([models, net], f"netlist_{'sdf' if specify else 'zero'}", specify)
    assert passed(out), out[-2000:]


def test_mult8_target_runs_the_routed_bench():
    """`make -n -B mult8` (a dry run of every step, built or not: the ORFS flow is named through
    FLOW_MAKE, so nothing runs) lists the routed bench on the routed netlist with this width."""
    p = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), f"mult{N}"], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr[-3000:]
    bench = [l for l in p.stdout.splitlines() if "demo/mult4/icarus_bench.py" in l]
    assert bench, p.stdout[-3000:]
    line = bench[0]
    assert f"{RES.relative_to(ROOT)}/6_final.v" in line and f"--width {N}" in line, line
    assert f"{BUILD.relative_to(ROOT)}/{TOP}/routed_icarus.json" in line, line


def test_damaged_rreg_fails():
    """The RREG model with its RESET removed: the 8x8 bench must report the wrong outputs."""
    net = make_target(BUILD / TOP / f"{TOP}.v")
    bad = rreg_without_reset(make_target(MODELS), WORK / "no_reset" / "models.v")
    out = _run([bad, net], "no_reset", False)
    assert "MISMATCH" in out and "ALL_PASS" not in out, out[-2000:]
