"""The rail converters (asdc_s2d_1, asdc_d2s_1) at their single-rail sides: the committed
CDL at switch level in every legal state (a d2s without A_F's pull-down must fail), the
extracted d2s in ngspice (the same damaged copy must fail: V never rises for a valid 0),
their Verilog models in Icarus against the pin levels every legal state gives (a {1,1} input
gives x; a model blind to one input must fail), and their Liberty pin functions and arcs.
The s2d through RESET (switch level and ngspice, with its damaged copy): test_reset_cells.py.
The real d2s's simulation is `make char`'s: its result (build/char/func/<cell>.json) and its rows,
replayed from the log the stage's ngspice wrote; only the damaged copy is simulated here."""
import os
import shutil
from itertools import product
from pathlib import Path

import pytest

from asdlib import ROOT
from asdlib import netlist, switchlevel
from asdlib.cells import CELLS
from asdlib.char import config as K
from asdlib.char import functional, ngspice
from asdlib.char.dualrail import all_states, out_levels, rail_levels
from asdlib.char.netlist import PEX_DIR
from cases.converter_damage import D2S, S2D, model_ignoring
from cases.netlist_damage import drop_devices_gated_by
from cases.icarus import run_bench
from cases.log_damage import drop_measurement, stand_in_ngspice
from conftest import WORK_ROOT, make_target, signed_off

WORK = WORK_ROOT / "test_converters"
CONVERTERS = [S2D, D2S]


def test_d2s_switch_level():
    spec = CELLS[D2S]
    assert switchlevel.check(netlist.read(netlist.committed_cdl(D2S)), spec) == []
    bad = drop_devices_gated_by(netlist.committed_cdl(D2S), WORK / "no_af.cdl", "A_F", "nmos")
    errs = switchlevel.check(netlist.read(bad), spec)
    assert errs and all("A=0" in e for e in errs), errs


def made_run(cell: str, corner: str, pex, monkeypatch, made=None) -> dict:
    """check_corner's result of `make char`'s run of the cell at corner, without simulating:
    the deck is built again from the same netlist and must equal the stage's deck
    (functional.RUNS/<cell>/<corner>/functional.cir, or the copy in `made`) but for its folder,
    its netlist copy the stage's; a stand-in ngspice prints the log the stage's ngspice wrote
    beside them."""
    made = Path(made or functional.RUNS / cell / corner)
    log = (made / "functional.log").read_text()
    root = WORK / "made_run" / made.name
    with monkeypatch.context() as m:
        folder = stand_in_ngspice(WORK / "made_run_bin" / made.name, log)
        m.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        res = functional.check_corner(cell, str(pex), corner, root=root)
    run = root / cell / corner
    assert (run / f"{cell}.spice").read_text() == (made / f"{cell}.spice").read_text()
    assert (run / "functional.cir").read_text().replace(str(run), str(made)) == \
        (made / "functional.cir").read_text()
    return res


def test_d2s_functional(monkeypatch):
    pex = make_target(PEX_DIR / f"{D2S}.spice")
    signed = signed_off(D2S)                  # make char: exit 0 at every corner
    assert all(r["ok"] for r in signed.values())
    res = {c: made_run(D2S, c, pex, monkeypatch) for c in signed}
    print(functional.report(D2S, res))
    assert all(r["ok"] for r in res.values())
    assert all(res[c][k] == signed[c][k] for c in signed for k in ("errors", "worst_rise",
                                                                      "worst_fall")), (res, signed)
    rails = {row["rail"] for r in res.values() for row in r["rows"]}
    assert rails == {"Y", "V"}          # Y rises only for A = 1, V for both
    bad = drop_devices_gated_by(pex, WORK / "no_af" / f"{D2S}.spice", "A_F", "nmos")
    res = functional.check(D2S, bad, corners=("tt",), root=WORK / "runs")
    print(functional.report(D2S, res))
    assert not res["tt"]["ok"]
    assert any(e.startswith("A=0: V") for e in res["tt"]["errors"]), res["tt"]["errors"]


@pytest.mark.parametrize("garble", ["none", "measurement dropped", "log removed", "deck changed",
                                    "netlist changed"])
def test_d2s_made_run_read_garbled_fails(monkeypatch, garble):
    """made_run on a copy of `make char`'s tt run of the d2s: as made it passes; with a
    measurement's result dropped from the log (ngspice.SimError), the log removed, the deck
    with one load changed, or the stage's netlist copy missing a device line, it fails."""
    pex = make_target(PEX_DIR / f"{D2S}.spice")
    signed_off(D2S)                            # make char's run exists and is current
    made = WORK / "made_copy" / garble.replace(" ", "_")
    shutil.rmtree(made, ignore_errors=True)
    shutil.copytree(functional.RUNS / D2S / "tt", made)
    # the stage's deck names its own folder: the copy's names the copy's
    cir = made / "functional.cir"
    cir.write_text(cir.read_text().replace(str(functional.RUNS / D2S / "tt"), str(made)))
    log = made / "functional.log"
    if garble == "none":
        assert made_run(D2S, "tt", pex, monkeypatch, made)["ok"]
        return
    if garble == "measurement dropped":
        log.write_text(drop_measurement(log.read_text(), "vmax_0_V"))
        with pytest.raises(ngspice.SimError, match="vmax_0_v: neither a value nor"):
            made_run(D2S, "tt", pex, monkeypatch, made)
        return
    if garble == "log removed":
        log.unlink()
        with pytest.raises(FileNotFoundError):
            made_run(D2S, "tt", pex, monkeypatch, made)
        return
    if garble == "deck changed":
        load = f"c_V out_V 0 {K.FUNC_LOAD_PF}p"
        assert load in cir.read_text()
        cir.write_text(cir.read_text().replace(load, f"c_V out_V 0 {2 * K.FUNC_LOAD_PF}p"))
    else:
        net = made / f"{D2S}.spice"
        lines = net.read_text().splitlines(keepends=True)
        dev = next(k for k, l in enumerate(lines) if l.startswith("X"))
        net.write_text("".join(lines[:dev] + lines[dev + 1:]))
    with pytest.raises(AssertionError):
        made_run(D2S, "tt", pex, monkeypatch, made)


def _testbench(cell):
    """Every pin-level input combination (illegal {1,1} included): the model must give the
    levels of the legal state, x on every output for an illegal one."""
    spec = CELLS[cell]
    ins, outs = spec.input_pins, spec.output_pins
    legal = {tuple(rail_levels(spec, st)[p] for p in ins): out_levels(spec, st)
             for st in all_states(spec)}
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
         f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});",
         "  integer errors = 0;", "  initial begin"]
    for lv in product((0, 1), repeat=len(ins)):
        L.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(ins, lv)) + " #5;")
        want = legal.get(lv)
        for p in outs:
            e = f"1'b{want[p]}" if want else "1'bx"
            L.append(f"    if ({p} !== {e}) begin errors = errors + 1; "
                     f"$display(\"MISMATCH {lv}: {p}=%b\", {p}); end")
    L += ["    if (errors == 0) $display(\"ALL_PASS\"); else $display(\"FAILED %0d\", errors);",
          "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


@pytest.mark.parametrize("cell,pin", [(S2D, "A"), (D2S, "A_F")])
def test_verilog_model(cell, pin):
    """Independent of `make buildviews`: an Icarus bench of the committed model against the pin
    levels of every legal state (the stage writes the model and runs no simulator on it)."""
    model = ROOT / "lib" / "whetra_asd.v"
    out = run_bench(model, _testbench(cell), WORK / cell, "good")
    assert "ALL_PASS" in out and "MISMATCH" not in out, out
    bad = model_ignoring(model, WORK / cell / "blind.v", cell, pin)
    out = run_bench(bad, _testbench(cell), WORK / cell, "bad")
    assert "ALL_PASS" not in out and "MISMATCH" in out, out


def _pin_block(cell, pin):
    text = (ROOT / "lib" / "whetra_asd_typ_1p20V_25C.lib").read_text()
    c = text[text.index(f"cell ({cell})"):]
    c = c[:c.index("\n  cell (") if "\n  cell (" in c else len(c)]
    p = c[c.index(f"pin ({pin})"):]
    return p[:p.index("\n    }")]


@pytest.mark.parametrize("cell,pin,func,arcs", [
    (S2D, "Y_T", "(A & !RESET)", {("A", "positive_unate"), ("RESET", "negative_unate")}),
    (S2D, "Y_F", "(!A & !RESET)", {("A", "negative_unate"), ("RESET", "negative_unate")}),
    (D2S, "Y", "(A_T)", {("A_T", "positive_unate")}),
    (D2S, "V", "(A_T) | (A_F)", {("A_T", "positive_unate"), ("A_F", "positive_unate")}),
])
def test_liberty_pins(cell, pin, func, arcs):
    block = _pin_block(cell, pin)
    assert f'function : "{func}";' in block
    found = set()
    for t in block.split("timing () {")[1:]:
        rel = t[t.index('related_pin : "') + 15:]
        sense = t[t.index("timing_sense : ") + 15:]
        found.add((rel[:rel.index('"')], sense[:sense.index(";")]))
    assert found == arcs
