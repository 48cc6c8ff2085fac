"""The ASDDL cells (ASDD_CELLS: asdd_and2_1, asdd_or2_1, asdd_xor2_1), each: its derived network and committed CDL at switch level (every
ordered pair of valid vectors through null, inputs arriving and leaving in every order, the
dynamic nodes holding their charge), the extracted layout in ngspice (evaluate, hold at least
the required time, charge-sharing glitch below the limit, return to null), its Verilog model
(null propagation and the hold), each with a damaged copy that must fail: the precharge pair's
drain cut (the node never precharges: the return-to-null check fails), a network reduced at
its root (it fights the precharge), a model that never holds."""
from types import SimpleNamespace

import pytest

from asdlib import BUILD, ROOT
from asdlib import netlist, switchlevel
from asdlib.cells import CELLS
from asdlib.char import config as K
from asdlib.char import functional
from asdlib.char.dualrail import arcs
from asdlib.char.netlist import PEX_DIR
from asdlib.networks import cell_devices, pair_input
from conftest import make_target
from cases.asdd_damage import (ASDD_CELLS, ROOT_REDUCIBLE, cut_pair_drain, reduced_root_network,
                               root_reductions)
from cases.icarus import run_bench

WORK = BUILD / "char" / "test_asdd"
cells = pytest.mark.parametrize("cell", ASDD_CELLS)


@cells
def test_pair_inputs_rotate_and_gate_every_pulldown_path(cell):
    """Y_T's pair on A, Y_F's on B; every PMOS of a rail's network is its pair; every NMOS
    path of a rail meets its pair input at the root (next to VSS)."""
    spec = CELLS[cell]
    assert [pair_input(spec, p) for p in spec.output_pins] == ["A", "B"]
    devs = cell_devices(cell)
    for pin in spec.output_pins:
        r, p = pin[-1], pair_input(spec, pin)
        net = [d for d in devs if d.name[2] == r and not d.name.startswith(("MNI", "MPI"))]
        assert sorted(d.g for d in net if d.type == "pmos") == [f"{p}_F", f"{p}_T"]
        assert {d.g for d in net if d.type == "nmos" and d.s == "VSS"} <= {f"{p}_T", f"{p}_F"}


@cells
def test_switch_level_sequences(cell):
    spec = CELLS[cell]
    assert switchlevel.check(SimpleNamespace(devices=cell_devices(cell)), spec) == []
    sub = netlist.read(netlist.committed_cdl(cell))
    assert switchlevel.check(sub, spec) == []
    bad = cut_pair_drain(netlist.committed_cdl(cell), WORK / cell / "pair_cut.cdl")
    errs = switchlevel.check(netlist.read(bad), spec)
    assert any("(A=null,B=null)" in e for e in errs), errs      # it never returns to null


def test_root_reduction_changes_only_the_unate_cells():
    assert [c for c in ASDD_CELLS if root_reductions(c)] == list(ROOT_REDUCIBLE)


@pytest.mark.parametrize("cell", ROOT_REDUCIBLE)
def test_switch_level_catches_a_network_fighting_the_precharge(cell):
    spec = CELLS[cell]
    devs, p = reduced_root_network(cell, cell_devices(cell))
    errs = switchlevel.check(SimpleNamespace(devices=devs), spec)
    assert any(f"{p}=null" in e.split("(")[1] for e in errs), errs


@cells
def test_functional_hold_glitch_and_return_to_null(cell):
    pex = make_target(PEX_DIR / f"{cell}.spice")
    res = functional.check(cell, pex)
    print(functional.report(cell, res))
    for r in res.values():
        assert r["ok"], r["errors"]
        assert r["hold_ns"] >= K.HOLD_MIN_NS and r["glitch"] < K.FUNC_LOW
    bad = cut_pair_drain(pex, WORK / "pair_cut" / f"{cell}.spice")
    res = functional.check(cell, bad, corners=("tt",))
    print(functional.report(cell, res))
    assert not res["tt"]["ok"]
    assert any("does not return below" in e for e in res["tt"]["errors"]), res["tt"]["errors"]


# per cell: the arcs' kinds (pin, output rail) and the Liberty function of the rail with
# more than one term, both worked out by hand from the networks
ARCS = {
    "asdd_and2_1": ({("A_T", "Y_T"): "combinational", ("B_T", "Y_T"): "combinational_rise",
                     ("A_F", "Y_F"): "combinational_rise", ("B_T", "Y_F"): "combinational",
                     ("B_F", "Y_F"): "combinational"}, "(B_F) | (A_F & B_T)"),
    "asdd_or2_1": ({("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
                    ("B_T", "Y_T"): "combinational_rise", ("A_F", "Y_F"): "combinational_rise",
                    ("B_F", "Y_F"): "combinational"}, "(A_T) | (A_F & B_T)"),
    "asdd_xor2_1": ({("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
                     ("B_T", "Y_T"): "combinational_rise", ("B_F", "Y_T"): "combinational_rise",
                     ("A_T", "Y_F"): "combinational_rise", ("A_F", "Y_F"): "combinational_rise",
                     ("B_T", "Y_F"): "combinational", ("B_F", "Y_F"): "combinational"},
                    "(A_T & B_F) | (A_F & B_T)"),
}


@cells
def test_liberty_arcs_from_the_pair_inputs_only_null_a_rail(cell):
    want, func = ARCS[cell]
    kinds = {(a["pin"], a["out"]): a.get("kind", "combinational") for a in arcs(CELLS[cell])}
    assert kinds == want
    text = (ROOT / "lib" / "whetra_asd_typ_1p20V_25C.lib").read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
    assert body.count("timing_type : combinational_rise;") == list(want.values()).count("combinational_rise")
    assert f'function : "{func}";' in body


# per cell, (A_T, A_F, B_T, B_F) steps and {Y_T, Y_F} after each: evaluate, the non-pair
# input leaves first (the rail holds), the pair input leaves (null)
SEQUENCES = {
    "asdd_and2_1": [((0, 0, 0, 0), "00"), ((1, 0, 0, 0), "00"), ((1, 0, 1, 0), "10"),
                    ((1, 0, 0, 0), "10"), ((0, 0, 0, 0), "00"), ((0, 1, 0, 0), "00"),
                    ((0, 1, 1, 0), "01"), ((0, 0, 1, 0), "01"), ((0, 0, 0, 0), "00"),
                    ((0, 0, 0, 1), "01"), ((1, 1, 0, 1), "xx")],
    # A = 1 alone decides Y_T (its pair valid); B = 0 then A = 0 gives Y_F, which holds while
    # A leaves; B = 1 then A = 0 gives Y_T, which holds while B leaves
    "asdd_or2_1": [((0, 0, 0, 0), "00"), ((1, 0, 0, 0), "10"), ((1, 0, 0, 1), "10"),
                   ((0, 0, 0, 1), "00"), ((0, 0, 0, 0), "00"), ((0, 1, 0, 0), "00"),
                   ((0, 1, 0, 1), "01"), ((0, 0, 0, 1), "01"), ((0, 0, 0, 0), "00"),
                   ((0, 0, 1, 0), "00"), ((0, 1, 1, 0), "10"), ((0, 1, 0, 0), "10"),
                   ((0, 0, 0, 0), "00"), ((1, 1, 0, 1), "xx")],
    # nothing decides Y before both are valid; each rail holds while the other's pair input
    # (the non-pair input) leaves and nulls when its own pair input leaves
    "asdd_xor2_1": [((0, 0, 0, 0), "00"), ((1, 0, 0, 0), "00"), ((1, 0, 1, 0), "01"),
                    ((1, 0, 0, 0), "00"), ((0, 0, 0, 0), "00"), ((0, 0, 0, 1), "00"),
                    ((1, 0, 0, 1), "10"), ((0, 0, 0, 1), "00"), ((0, 0, 0, 0), "00"),
                    ((0, 1, 0, 0), "00"), ((0, 1, 1, 0), "10"), ((0, 1, 0, 0), "10"),
                    ((0, 0, 0, 0), "00"), ((0, 0, 1, 0), "00"), ((1, 0, 1, 0), "01"),
                    ((0, 0, 1, 0), "01"), ((0, 0, 0, 0), "00"), ((1, 1, 0, 1), "xx")],
}


def _run(cell, model, tag):
    L = ["`timescale 1ns/1ps", "module tb;", "  reg A_T, A_F, B_T, B_F;", "  wire Y_T, Y_F;",
         f"  {cell} dut (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .Y_T(Y_T), .Y_F(Y_F));",
         "  integer errors = 0;", "  initial begin"]
    for k, ((a, b, c, d), exp) in enumerate(SEQUENCES[cell]):
        L.append(f"    A_T = 1'b{a}; A_F = 1'b{b}; B_T = 1'b{c}; B_F = 1'b{d}; #5;")
        L.append(f"    if ({{Y_T, Y_F}} !== 2'b{exp}) begin errors = errors + 1; "
                 f"$display(\"MISMATCH step {k}: %b%b expected {exp}\", Y_T, Y_F); end")
    L += ["    if (errors == 0) $display(\"ALL_PASS\"); else $display(\"FAILED %0d\", errors);",
          "    $finish;", "  end", "endmodule", ""]
    return run_bench(model, "\n".join(L), WORK / cell, tag)


@cells
def test_verilog_model_holds_and_nulls(cell):
    model = ROOT / "lib" / "whetra_asd.v"
    out = _run(cell, model, "good")
    assert "ALL_PASS" in out and "MISMATCH" not in out, out
    text = model.read_text()
    i = text.index(f"module {cell} ")
    body = text[i:text.index("endmodule", i)]
    bad = WORK / cell / "forgets.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text.replace(body, body.replace("y[1]}", "1'b0}").replace("{y[1],", "{1'b0,")))
    out = _run(cell, bad, "bad")
    assert "ALL_PASS" not in out and "MISMATCH" in out, out
