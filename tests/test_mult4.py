"""The 4x4 signed multiplier of our cells (mult4_asdc) in Icarus: the generated netlist and the
routed netlist (with the kit's fill cells), each with the library's Verilog models compiled
twice (with their specify delays, and zero-delay), run the protocol bench of
demo/mult4/gen_bench.py: every one of the 256 operand pairs, corner operands and random ones,
null before each, P against Python's integer product. A damaged RREG model (RESET ignored)
must make the bench fail. A generator-level check evaluates the netlist's logic for every
operand pair. The full adders' sums are asdc_fasum_1, and the block report stops, naming the
file, when one of its inputs is absent. The gates on removed or garbled inputs (block STA,
ngspice log, Icarus, cycle time) and the kit twin's zero-delay bench are in
tests/test_mult_gates.py."""
import os
from pathlib import Path

import pytest

from asdlib import BUILD, ROOT
from cases.mult import gen_bench, gen_netlist, generated_logic, mult_report, passed, run_icarus
from cases.rreg_model_damage import rreg_without_reset
from conftest import WORK_ROOT, make_target

N = 4
TOP = f"mult{N}_asdc"
WORK = WORK_ROOT / "test_mult4"   # Icarus benches (not make's block folder build/<TOP>)
MODELS = ROOT / "lib" / "whetra_asd.v"
KIT_V = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RES = BUILD / TOP / "results" / "ihp-sg13g2" / TOP / "base"


def _bench():
    return gen_bench.bench(N, gen_bench.protocol_vectors(N))


def _run(sources, tag, specify):
    """Compile sources + bench (with -gspecify when asked) and return what vvp printed."""
    return run_icarus(WORK / tag, _bench(), sources, specify)



def test_generator_logic():
    """The netlist the generator builds computes the signed product for every operand pair
    (its cells evaluated by their logic functions; the R cells and RREGs pass values)."""
    logic = generated_logic(N)
    for a in range(1 << N):
        for b in range(1 << N):
            got = logic(a, b)
            assert got == gen_bench.product(a, b, N), (a, b, got)


@pytest.mark.parametrize("specify", [True, False], ids=["specify", "zero-delay"])
def test_netlist_icarus(specify):
    net = make_target(BUILD / TOP / f"{TOP}.v")
    out = _run([MODELS, net], f"netlist_{'sdf' if specify else 'zero'}", specify)
    assert passed(out), out[-2000:]


@pytest.mark.parametrize("specify", [True, False], ids=["specify", "zero-delay"])
def test_routed_icarus(specify):
    routed = make_target(RES / "6_final.v")
    kit = [KIT_V / "sg13g2_udp.v", KIT_V / "sg13g2_stdcell.v"]    # the kit's models (fill cells)
    out = _run([MODELS, *kit, routed], f"routed_{'sdf' if specify else 'zero'}", specify)
    assert passed(out), out[-2000:]


def test_damaged_rreg_fails():
    """The RREG with its RESET device removed (its model's latches set, never cleared): the
    block's output goes wrong ({1,1} or a stale value) and the bench says so."""
    net = make_target(BUILD / TOP / f"{TOP}.v")
    bad = rreg_without_reset(MODELS, WORK / "no_reset" / "models.v")
    out = _run([bad, net], "no_reset", False)
    assert "MISMATCH" in out and "ALL_PASS" not in out, out[-2000:]


def test_full_adder_sums_are_the_sum_cell():
    """Every full adder's sum is one asdc_fasum_1 (no two-XOR2 sums): each fasum instance sits
    beside a carry on the same three inputs, and there are as many as carries."""
    bld, _ = gen_netlist.build_with_cuts(N)
    sums = [ins for cell, _, ins, _, _ in bld.cells if cell == gen_netlist.FASUM]
    carries = [ins for cell, _, ins, _, _ in bld.cells if cell == gen_netlist.FACARRY]
    assert sums and sums == carries
    net = make_target(BUILD / TOP / f"{TOP}.v").read_text()
    assert net.count(" asdc_fasum_1 ") == len(sums)


def test_report_stops_on_an_absent_input(tmp_path):
    with pytest.raises(mult_report.MissingInput, match=f"mult{N}_asdc/sta_tt.json: missing"):
        mult_report.render(N, tmp_path)


def test_orfs_finish_report_times_through_the_rregs():
    """The flow's own finish report, made with the committed Liberty as any user's block is:
    its worst path is timed (no 'No paths found', no unclocked latch pins) and runs through an
    RREG of the block (the RREG is no latch in the Liberty: a stage while evaluating)."""
    make_target(RES / "6_final.gds")
    rpt = (BUILD / TOP / "reports" / "ihp-sg13g2" / TOP / "base" / "6_finish.rpt").read_text()
    assert "No paths found" not in rpt and "unclocked" not in rpt
    paths = rpt.split("Startpoint:")[1:]
    assert paths, "no path in the finish report"
    assert any("(asdc_rreg_1)" in p and "data arrival time" in p for p in paths), paths[0][:2000]
