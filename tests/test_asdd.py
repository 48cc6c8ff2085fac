"""The ASDDL cells (cases.asdd_damage.ASDD_CELLS): each one's derived network and committed CDL at switch level (every
ordered pair of valid vectors through null, inputs arriving and leaving in every order, the
dynamic nodes holding their charge), the extracted layout in ngspice (evaluate, hold at least
the required time, charge-sharing glitch below the limit, return to null), its Verilog model
(null propagation and the hold), each with a damaged copy that must fail: the precharge pair's
drain cut (the node never precharges: the return-to-null check fails), a network reduced at
its root (it fights the precharge), a model that never holds. Per cell the expectations are
written out in CASES (pairs, the pair input a reduced root fights, Liberty arc kinds and
function, a Verilog sequence). The hold is read from the measurements of `make char`'s own
run, printed again by a stand-in ngspice with one measurement removed or moved
(tests/cases/log_damage.py): a hold measurement removed fails, a loss its crossing does not
time fails, a crossing the extremes deny fails, a hold just past K.HOLD_MIN_NS fails and one
just inside passes (the ASDDL AND2 and the ASDDL RREG)."""
import functools
import os
from types import SimpleNamespace

import pytest

from asdlib import ROOT
from asdlib import netlist, switchlevel
from asdlib.cells import CELLS
from asdlib.char import config as K
from asdlib.char import functional, ngspice
from asdlib.char.dualrail import arcs
from asdlib.corners import CORNERS
from asdlib.char.netlist import PEX_DIR
from asdlib.networks import cell_devices, pair_input, stage_specs
from conftest import WORK_ROOT, make_target, signed_off
from cases.asdd_damage import ASDD_CELLS, cut_pair_drain, reduced_root_network
from cases.icarus import run_bench
from cases.log_damage import drop_measurement, fail_measurement, set_measurement, stand_in_ngspice

WORK = WORK_ROOT / "test_asdd"

# per cell: the pair inputs of (Y_T, Y_F); the pair input whose null state a root-reduced
# network fights; the Liberty arc kinds and Y_F function; a Verilog sequence of input rail
# levels (in CellSpec input-pin order) and {Y_T, Y_F} after each: evaluate, the non-pair
# input leaves first (the rail holds), the pair input leaves (null), an illegal {1,1} (x)
CASES = {
    "asdd_and2_1": dict(
        pairs=["A", "B"], fights="B",
        kinds={("A_T", "Y_T"): "combinational", ("B_T", "Y_T"): "combinational_rise",
               ("A_F", "Y_F"): "combinational_rise", ("B_T", "Y_F"): "combinational",
               ("B_F", "Y_F"): "combinational"},
        function="(B_F) | (A_F & B_T)",
        sequence=[((0, 0, 0, 0), "00"), ((1, 0, 0, 0), "00"), ((1, 0, 1, 0), "10"),
                  ((1, 0, 0, 0), "10"), ((0, 0, 0, 0), "00"), ((0, 1, 0, 0), "00"),
                  ((0, 1, 1, 0), "01"), ((0, 0, 1, 0), "01"), ((0, 0, 0, 0), "00"),
                  ((0, 0, 0, 1), "01"), ((1, 1, 0, 1), "xx")]),
    "asdd_ao21_1": dict(
        pairs=["A", "C"], fights="A",
        kinds={("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
               ("B_T", "Y_T"): "combinational_rise", ("C_T", "Y_T"): "combinational_rise",
               ("A_F", "Y_F"): "combinational_rise", ("B_F", "Y_F"): "combinational_rise",
               ("C_F", "Y_F"): "combinational"},
        function="(A_F & C_F) | (B_F & C_F)",
        sequence=[((0, 0, 0, 0, 0, 0), "00"), ((1, 0, 0, 0, 0, 0), "00"),
                  ((1, 0, 1, 0, 0, 0), "10"), ((1, 0, 0, 0, 0, 0), "10"),
                  ((0, 0, 0, 0, 0, 0), "00"), ((0, 0, 0, 0, 0, 1), "00"),
                  ((0, 1, 0, 0, 0, 1), "01"), ((0, 0, 0, 0, 0, 1), "01"),
                  ((0, 0, 0, 0, 0, 0), "00"), ((0, 0, 0, 0, 1, 0), "00"),
                  ((0, 1, 0, 0, 1, 0), "10"), ((0, 1, 0, 0, 0, 0), "10"),
                  ((0, 0, 0, 0, 0, 0), "00"), ((1, 1, 0, 0, 0, 0), "xx")]),
    "asdd_or2_1": dict(
        pairs=["A", "B"], fights="A",
        kinds={("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
               ("B_T", "Y_T"): "combinational_rise", ("A_F", "Y_F"): "combinational_rise",
               ("B_F", "Y_F"): "combinational"},
        function="(A_T) | (A_F & B_T)",
        # A = 1 alone decides Y_T (its pair valid); B = 0 then A = 0 gives Y_F, which holds
        # while A leaves; B = 1 then A = 0 gives Y_T, which holds while B leaves
        sequence=[((0, 0, 0, 0), "00"), ((1, 0, 0, 0), "10"), ((1, 0, 0, 1), "10"),
                  ((0, 0, 0, 1), "00"), ((0, 0, 0, 0), "00"), ((0, 1, 0, 0), "00"),
                  ((0, 1, 0, 1), "01"), ((0, 0, 0, 1), "01"), ((0, 0, 0, 0), "00"),
                  ((0, 0, 1, 0), "00"), ((0, 1, 1, 0), "10"), ((0, 1, 0, 0), "10"),
                  ((0, 0, 0, 0), "00"), ((1, 1, 0, 1), "xx")]),
    "asdd_xor2_1": dict(
        pairs=["A", "B"], fights=None,       # unate in no input: the whole root is the reduced one
        kinds={("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
               ("B_T", "Y_T"): "combinational_rise", ("B_F", "Y_T"): "combinational_rise",
               ("A_T", "Y_F"): "combinational_rise", ("A_F", "Y_F"): "combinational_rise",
               ("B_T", "Y_F"): "combinational", ("B_F", "Y_F"): "combinational"},
        function="(A_T & B_F) | (A_F & B_T)",
        # nothing decides Y before both are valid; each rail holds while its non-pair input
        # leaves and nulls when its own pair input leaves
        sequence=[((0, 0, 0, 0), "00"), ((1, 0, 0, 0), "00"), ((1, 0, 1, 0), "01"),
                  ((1, 0, 0, 0), "00"), ((0, 0, 0, 0), "00"), ((0, 0, 0, 1), "00"),
                  ((1, 0, 0, 1), "10"), ((0, 0, 0, 1), "00"), ((0, 0, 0, 0), "00"),
                  ((0, 1, 0, 0), "00"), ((0, 1, 1, 0), "10"), ((0, 1, 0, 0), "10"),
                  ((0, 0, 0, 0), "00"), ((0, 0, 1, 0), "00"), ((1, 0, 1, 0), "01"),
                  ((0, 0, 1, 0), "01"), ((0, 0, 0, 0), "00"), ((1, 1, 0, 1), "xx")]),
    "asdd_facarry_1": dict(
        pairs=["A", "B"], fights="A",
        kinds={("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
               ("B_T", "Y_T"): "combinational_rise", ("C_T", "Y_T"): "combinational_rise",
               ("A_F", "Y_F"): "combinational_rise", ("B_T", "Y_F"): "combinational",
               ("B_F", "Y_F"): "combinational", ("C_F", "Y_F"): "combinational_rise"},
        function="(A_F & B_F) | (B_F & C_F) | (A_F & B_T & C_F)",
        # A = B = 1 decides Y_T (its pair A valid): it holds while B leaves, nulls with A;
        # B = C = 0 decides Y_F (its pair B valid): it holds while C leaves, nulls with B
        sequence=[((0, 0, 0, 0, 0, 0), "00"), ((1, 0, 0, 0, 0, 0), "00"),
                  ((1, 0, 1, 0, 0, 0), "10"), ((1, 0, 0, 0, 0, 0), "10"),
                  ((0, 0, 0, 0, 0, 0), "00"), ((0, 0, 0, 1, 0, 0), "00"),
                  ((0, 0, 0, 1, 0, 1), "01"), ((0, 0, 0, 1, 0, 0), "01"),
                  ((0, 0, 0, 0, 0, 0), "00"), ((1, 1, 0, 1, 0, 0), "xx")]),
    "asdd_fasum_1": dict(
        pairs=["W", "C"], stage_pairs=[["A", "B"], ["W", "C"]], fights=None,
        kinds={("A_T", "Y_T"): "combinational", ("A_F", "Y_T"): "combinational",
               ("B_T", "Y_T"): "combinational", ("B_F", "Y_T"): "combinational",
               ("C_T", "Y_T"): "combinational_rise", ("C_F", "Y_T"): "combinational_rise",
               ("A_T", "Y_F"): "combinational_rise", ("A_F", "Y_F"): "combinational_rise",
               ("B_T", "Y_F"): "combinational_rise", ("B_F", "Y_F"): "combinational_rise",
               ("C_T", "Y_F"): "combinational", ("C_F", "Y_F"): "combinational"},
        function="(A_T & B_T & C_F) | (A_T & B_F & C_T) | (A_F & B_T & C_T) | (A_F & B_F & C_F)",
        # Y_T is paired on the inner W: with W = 1 (A = 1, B = 0) it nulls when A leaves, with
        # W = 0 (A = B = 1) it holds while A leaves (W_F, paired on B, holds) and nulls with
        # B; Y_F (paired on C) holds while A and B leave and nulls with C
        sequence=[((0, 0, 0, 0, 0, 0), "00"), ((1, 0, 0, 0, 0, 0), "00"),
                  ((1, 0, 0, 1, 0, 0), "00"), ((1, 0, 0, 1, 0, 1), "10"),
                  ((1, 0, 0, 1, 0, 0), "10"), ((0, 0, 0, 1, 0, 0), "00"),
                  ((0, 0, 0, 0, 0, 0), "00"), ((1, 0, 1, 0, 0, 0), "00"),
                  ((1, 0, 1, 0, 1, 0), "10"), ((0, 0, 1, 0, 1, 0), "10"),
                  ((0, 0, 0, 0, 1, 0), "00"), ((0, 0, 0, 0, 0, 0), "00"),
                  ((0, 1, 0, 1, 0, 0), "00"), ((0, 1, 0, 1, 0, 1), "01"),
                  ((0, 0, 0, 0, 0, 1), "01"), ((0, 0, 0, 0, 0, 0), "00"),
                  ((1, 1, 0, 1, 0, 0), "xx")]),
}
assert set(CASES) == set(ASDD_CELLS)
cells = pytest.mark.parametrize("cell", ASDD_CELLS)


@cells
def test_pair_inputs_rotate_and_gate_every_pulldown_path(cell):
    """The pairs as CASES says (never both on one input; a cell of stages: each stage's, the
    output rails' on the last stage's inputs); every PMOS of an output rail's network is its
    pair; every NMOS path of an output rail meets its pair input at the root (next to VSS)."""
    spec = CELLS[cell]
    stages = stage_specs(spec) if spec.stages else [spec]
    assert [[pair_input(st, p) for p in st.output_pins] for st in stages] == \
        CASES[cell].get("stage_pairs", [CASES[cell]["pairs"]])
    devs = cell_devices(cell)
    for pin, p in zip(spec.output_pins, CASES[cell]["pairs"]):
        r = pin[-1]
        net = [d for d in devs if d.name[2] == r and not d.name.startswith(("MNI", "MPI"))]
        assert sorted(d.g for d in net if d.type == "pmos") == [f"{p}_F", f"{p}_T"]
        assert {d.g for d in net if d.type == "nmos" and d.s == "VSS"} <= {f"{p}_T", f"{p}_F"}


@cells
def test_switch_level_sequences(cell):
    spec = CELLS[cell]
    assert switchlevel.check(SimpleNamespace(devices=cell_devices(cell)), spec) == []
    sub = netlist.read(netlist.committed_cdl(cell))
    assert switchlevel.check(sub, spec) == []
    bad = cut_pair_drain(netlist.committed_cdl(cell), WORK / cell / "pair_cut.cdl",
                         f"{pair_input(spec, 'Y_T')}_F")
    errs = switchlevel.check(netlist.read(bad), spec)
    null = "(" + ",".join(f"{n}=null" for n in spec.inputs) + ")"
    assert any(null in e for e in errs), errs      # it never returns to null


FIGHTING = [c for c in ASDD_CELLS if CASES[c]["fights"]]


def test_root_reduction_changes_exactly_the_unate_cells():
    """The damaged copy below exists for every cell whose root reduction changes a network,
    and only for those (XOR2's whole root is already the reduced one)."""
    changed = [c for c in ASDD_CELLS
               if sorted(map(str, reduced_root_network(c))) != sorted(map(str, cell_devices(c)))]
    assert changed == FIGHTING


@pytest.mark.parametrize("cell", FIGHTING)
def test_switch_level_catches_a_network_fighting_the_precharge(cell):
    errs = switchlevel.check(SimpleNamespace(devices=reduced_root_network(cell)), CELLS[cell])
    assert any(f"{CASES[cell]['fights']}=null" in e.split("(")[1] for e in errs), errs


@cells
def test_functional_hold_glitch_and_return_to_null(cell):
    pex = make_target(PEX_DIR / f"{cell}.spice")
    res = signed_off(cell)          # make char's run on this netlist
    for r in res.values():
        assert r["ok"], r["errors"]
        assert r["hold_ns"] >= K.HOLD_MIN_NS and r["glitch"] < K.FUNC_LOW
    bad = cut_pair_drain(pex, WORK / "pair_cut" / f"{cell}.spice", f"{pair_input(CELLS[cell], 'Y_T')}_F")
    res = functional.check(cell, bad, corners=("tt",), root=WORK / "runs")
    print(functional.report(cell, res))
    assert not res["tt"]["ok"]
    assert any("does not return below" in e for e in res["tt"]["errors"]), res["tt"]["errors"]


@cells
def test_liberty_arcs_from_the_pair_inputs_only_null_a_rail(cell):
    kinds = {(a["pin"], a["out"]): a.get("kind", "combinational") for a in arcs(CELLS[cell])}
    assert kinds == CASES[cell]["kinds"]
    text = (ROOT / "lib" / "whetra_asd_typ_1p20V_25C.lib").read_text()
    lib = text[text.index(f"cell ({cell})"):]
    lib = lib[:lib.index("\n  cell (") if "\n  cell (" in lib else len(lib)]
    rise = sum(k == "combinational_rise" for k in CASES[cell]["kinds"].values())
    assert lib.count("timing_type : combinational_rise;") == rise
    assert f'function : "{CASES[cell]["function"]}";' in lib


def _run(cell, model, tag):
    pins = CELLS[cell].input_pins
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(pins)};", "  wire Y_T, Y_F;",
         f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in pins) + ", .Y_T(Y_T), .Y_F(Y_F));",
         "  integer errors = 0;", "  initial begin"]
    for k, (levels, exp) in enumerate(CASES[cell]["sequence"]):
        L.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(pins, levels)) + " #5;")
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


# --- the hold from the measurements (make char's run, printed by a stand-in ngspice) ------------
HOLD_CELL, RREG = "asdd_and2_1", "asdd_rreg_1"
VDD = CORNERS["tt"].vdd


@functools.lru_cache(maxsize=None)
def make_run(cell: str) -> tuple[str, dict]:
    """(the tt log of `make char`'s functional run of the cell, its result at tt), its .ok
    target made once per session."""
    res = signed_off(cell)["tt"]
    return (functional.RUNS / cell / "tt" / "functional.log").read_text(), res


def make_log(cell: str) -> str:
    return make_run(cell)[0]


def first_vector(cell: str):
    """(rail that must rise, rail that must stay low, start of the hold window in ns, its end)
    of vector 0 in the cell's functional deck: from tv to tn (a holding cell: from the input
    going null to RESET rising)."""
    spec = CELLS[cell]
    work = WORK / "schedule" / cell
    if spec.reset == "hold":
        _, sched = functional.build_hold_deck(cell, PEX_DIR / f"{cell}.spice", "tt", work)
        ins, outs, trf, tv, tn, tr, tend = sched[0]
        (y, val), = outs.items()
        return (f"{y}_{'T' if val else 'F'}", f"{y}_{'F' if val else 'T'}", tn, tr)
    _, (sched, _) = functional.build_deck(cell, PEX_DIR / f"{cell}.spice", "tt", work)
    ins, outs, tv, tn, tend = sched[0]
    (y, val), = outs.items()
    hi, lo = functional._hi_lo(spec, y, val)
    return hi, lo, tv, tn


def stand_in_check(monkeypatch, cell: str, log: str, tag: str) -> dict:
    """check_corner at tt on the cell's extracted netlist, ngspice replaced by a stand-in
    printing `log`."""
    folder = stand_in_ngspice(WORK / "stand_in" / tag / "bin", log)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return functional.check_corner(cell, str(PEX_DIR / f"{cell}.spice"), "tt",
                                   WORK / "stand_in" / tag / "runs")


@pytest.mark.parametrize("cell", [HOLD_CELL, RREG])
def test_hold_from_make_s_log_as_it_is(monkeypatch, cell):
    """The stand-in run of make's log reads the same hold as make's run."""
    r = stand_in_check(monkeypatch, cell, make_log(cell), f"same_{cell}")
    assert r["ok"], r["errors"]
    assert r["hold_ns"] == pytest.approx(make_run(cell)[1]["hold_ns"], abs=1e-9)


@pytest.mark.parametrize("cell,which", [(HOLD_CELL, "hmin_0_{hi}"), (HOLD_CELL, "lmax_0_{lo}"),
                                        (HOLD_CELL, "lost_0_{hi}"), (HOLD_CELL, "lost_0_{lo}"),
                                        (RREG, "hmin_0_{hi}"), (RREG, "lost_0_{hi}")])
def test_hold_measurement_removed_fails(monkeypatch, cell, which):
    """Before: a loss measurement missing counted as a value held the whole window."""
    hi, lo, *_ = first_vector(cell)
    name = which.format(hi=hi, lo=lo)
    with pytest.raises(ngspice.SimError, match=f"{name.lower()}: neither a value nor a failure"):
        stand_in_check(monkeypatch, cell, drop_measurement(make_log(cell), name), f"drop_{cell}")


def test_hold_measurement_missing_from_the_results_fails():
    """hold_time itself, given results without the measurements: an error, no hold figure."""
    vals = ngspice.Measurements({"hmin_0_y_t": VDD}, failed={"lost_0_y_t"})
    held, errs = functional.hold_time(vals, [("hmin_0_Y_T", K.FUNC_HIGH * VDD, "min"),
                                             ("lmax_0_Y_F", K.FUNC_LOW * VDD, "max")],
                                      ["lost_0_Y_T", "lost_0_Y_F"], 0.0, K.HOLD_WINDOW_NS)
    assert errs == ["hold not measured: lmax_0_Y_F is missing from the results",
                    "hold not measured: lost_0_Y_F is missing from the results"], errs
    held, errs = functional.hold_time(vals, [("hmin_0_Y_T", K.FUNC_HIGH * VDD, "min")],
                                      ["lost_0_Y_T"], 0.0, K.HOLD_WINDOW_NS)
    assert (held, errs) == (K.HOLD_WINDOW_NS, [])


@pytest.mark.parametrize("cell", [HOLD_CELL, RREG])
@pytest.mark.parametrize("crossing", ["none", "after"])
def test_hold_loss_without_its_crossing_fails(monkeypatch, cell, crossing):
    """The high rail's minimum below K.FUNC_HIGH VDD, its crossing not found (or found only
    after the window): an error and no hold figure, never the whole window."""
    hi, lo, t0, t1 = first_vector(cell)
    log = set_measurement(make_log(cell), f"hmin_0_{hi}", K.FUNC_HIGH * VDD - 0.01)
    log = set_measurement(log, f"lost_0_{hi}", (t1 + 1.0) * 1e-9)
    if crossing == "none":
        log = fail_measurement(log, f"lost_0_{hi}")
    r = stand_in_check(monkeypatch, cell, log, f"loss_{cell}_{crossing}")
    assert not r["ok"] and r["hold_ns"] is None
    assert any(f"hmin_0_{hi} = " in e and "shows a loss" in e for e in r["errors"]), r["errors"]


def test_hold_crossing_the_extremes_deny_fails(monkeypatch):
    """A crossing inside the window while the extremes show the value held: measurements that
    disagree are an error, not a hold."""
    hi, lo, t0, t1 = first_vector(HOLD_CELL)
    log = set_measurement(make_log(HOLD_CELL), f"lost_0_{lo}", (t1 - 1.0) * 1e-9)
    r = stand_in_check(monkeypatch, HOLD_CELL, log, "deny")
    assert any("shows no loss" in e and f"lost_0_{lo} crosses" in e for e in r["errors"]), r["errors"]


@pytest.mark.parametrize("cell", [HOLD_CELL, RREG])
@pytest.mark.parametrize("past", [False, True])
def test_hold_limit(monkeypatch, cell, past):
    """The high rail lost K.HOLD_MIN_NS - 0.1 ns after the window opens: fails; 0.1 ns more
    than K.HOLD_MIN_NS: passes, the hold read as that."""
    hi, lo, t0, t1 = first_vector(cell)
    held = K.HOLD_MIN_NS + (-0.1 if past else 0.1)
    log = set_measurement(make_log(cell), f"hmin_0_{hi}", K.FUNC_HIGH * VDD - 0.01)
    log = set_measurement(log, f"lost_0_{hi}", (t0 + held) * 1e-9)
    r = stand_in_check(monkeypatch, cell, log, f"limit_{cell}_{past}")
    assert r["hold_ns"] == pytest.approx(held, abs=1e-6)
    below = [e for e in r["errors"] if "below" in e and f"{K.HOLD_MIN_NS} ns" in e]
    assert bool(below) == past and r["ok"] != past, r["errors"]
