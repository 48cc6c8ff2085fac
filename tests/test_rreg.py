"""The RREGs' (asdc_rreg_1, asdd_rreg_1) views: their Verilog models in Icarus (hold while the
input is null, RESET gives null; a model that forgets its value must fail) and their Liberty
form: the stage they are while evaluating (no latch group; input rail -> output rail rise only,
RESET -> output rail negative unate with both edges). Plain OpenSTA through them:
tests/test_rreg_sta.py. Switch level and ngspice through RESET and hold:
tests/test_reset_cells.py."""

import pytest

from asdlib import ROOT
from cases.icarus import run_bench
from cases.reset_damage import RREGS, forget_hold_in_model
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_rreg"


# (A_T, A_F, RESET) steps and the {Y_T, Y_F} expected after each
SEQUENCE = [((0, 0, 1), "00"), ((0, 0, 0), "00"), ((1, 0, 0), "10"), ((0, 0, 0), "10"),
            ((0, 0, 1), "00"), ((0, 1, 1), "00"), ((0, 1, 0), "01"), ((0, 0, 0), "01"),
            ((1, 1, 0), "xx"), ((0, 0, 1), "00")]


def _run(model, tag, rreg):
    L = ["`timescale 1ns/1ps", "module tb;", "  reg A_T, A_F, RESET;", "  wire Y_T, Y_F;",
         f"  {rreg} dut (.A_T(A_T), .A_F(A_F), .RESET(RESET), .Y_T(Y_T), .Y_F(Y_F));",
         "  integer errors = 0;", "  initial begin"]
    for k, ((t, f, r), exp) in enumerate(SEQUENCE):
        L.append(f"    A_T = 1'b{t}; A_F = 1'b{f}; RESET = 1'b{r}; #5;")
        L.append(f"    if ({{Y_T, Y_F}} !== 2'b{exp}) begin errors = errors + 1; "
                 f"$display(\"MISMATCH step {k}: %b%b expected {exp}\", Y_T, Y_F); end")
    L += ["    if (errors == 0) $display(\"ALL_PASS\"); else $display(\"FAILED %0d\", errors);",
          "    $finish;", "  end", "endmodule", ""]
    return run_bench(model, "\n".join(L), WORK / rreg, tag)


@pytest.mark.parametrize("rreg", RREGS)
def test_verilog_model_holds(rreg):
    model = ROOT / "lib" / "whetra_asd.v"
    out = _run(model, "good", rreg)
    assert "ALL_PASS" in out and "MISMATCH" not in out, out
    out = _run(forget_hold_in_model(model, WORK / rreg / "forgets.v"), "bad", rreg)
    assert "ALL_PASS" not in out and "MISMATCH" in out, out


@pytest.mark.parametrize("rreg", RREGS)
def test_liberty_evaluating_stage(rreg):
    from asdlib.char import libread
    lib = libread.read(ROOT / "lib" / "whetra_asd_typ_1p20V_25C.lib")
    cell = lib.find("cell", rreg)[0]
    assert not cell.find("latch")
    for y, a in (("Y_T", "A_T"), ("Y_F", "A_F")):
        pin = cell.find("pin", y)[0]
        assert pin.attrs["function"] == f"(({a})) & !RESET"
        timing = {t.attrs["related_pin"]: t for t in pin.find("timing")}
        assert sorted(timing) == sorted([a, "RESET"])
        ta, tr = timing[a], timing["RESET"]
        assert (ta.attrs["timing_type"], ta.attrs["timing_sense"]) == ("combinational_rise", "positive_unate")
        assert ta.find("cell_rise") and not ta.find("cell_fall")
        # RESET rising nulls the rail (fall), falling with A valid re-evaluates it (rise)
        assert (tr.attrs["timing_type"], tr.attrs["timing_sense"]) == ("combinational", "negative_unate")
        assert tr.find("cell_rise") and tr.find("cell_fall")
