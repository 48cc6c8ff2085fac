"""The multiplier's gates on their inputs removed or garbled, each beside the same input whole:
- block STA (asdlib/signoff/block_sta.py): OpenSTA's output of the routed mult4_asdc at tt
  (one real run) must give the evaluation, the data null (ending at an RREG data pin: the cut
  holds, so no data input's fall reaches P) and the RESET null; with a section removed, an
  arrival line garbled, a path gone, an RREG pin's path gone or starting at RESET later than
  every data path, or a port / RREG count off, it must stop with an error naming what; a block
  without RESET must say so;
- the report (demo/mult4/report.py) refuses an STA result without both null figures;
- ngspice on the routed block (demo/mult4/spice.py): a stand-in log with every measurement of a
  passing run passes, a rail just below / above its level limit fails the vector, and a log
  without an energy or a delay measurement, or with a garbled one, is an error;
- the Icarus bench (demo/mult4/icarus_bench.py): a netlist with a syntax error does not
  compile (an error, never a pass), a run cut before the bench's verdict is an error, and the
  verdict parser refuses outputs that are not one clean verdict;
- the cycle time (demo/mult4/cycle.py): a netlist missing or garbled is an error, a bench that
  fails even with long phases is an error, and the bisection finds a phase within its
  resolution;
- the kit twin's zero-delay bench (demo/mult4/kit_icarus.py): the kit's models copied without
  their specify blocks; the bench on a kit-cell netlist of the twin (a yosys synthesis standing
  in for the routed one, which `make mult<N>` runs) passes and with one cell swapped fails; the
  make target lists it."""
import re
import subprocess

import pytest

from asdlib import BUILD, ROOT
from asdlib.char.ngspice import SimError
from asdlib.signoff import block_sta
from cases.mult import (KIT_V, cycle, gen_bench, icarus_bench, kit_cells_netlist, kit_icarus,
                        mult_report, mult_spice, spice_log)
from conftest import WORK_ROOT, make_target

N = 4
TOP = f"mult{N}_asdc"
WORK = WORK_ROOT / "test_mult_gates"
RES = BUILD / TOP / "results" / "ihp-sg13g2" / TOP / "base"
MODELS = ROOT / "lib" / "whetra_asd.v"


# --- block STA --------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sta_out():
    """OpenSTA's output on the routed mult4_asdc at tt, and the routed netlist's facts."""
    make_target(RES / "6_final.gds")
    return block_sta.raw(RES / "6_final.odb", RES / "6_final.spef", "tt", "dualrail")


def _section(out: str, marker: str) -> str:
    return block_sta.sections(out)[marker]


def test_block_sta_gives_both_null_figures(sta_out):
    out, facts = sta_out
    res = block_sta.parse(out, "dualrail", facts)
    assert res["eval"] > 0 and res["null_reset"] > 0 and res["null_data"] > 0, res
    assert res["reset_port"] and res["null_reset_path"].startswith("RESET -> P_")
    # every path from A, B to P runs through the RREG cut: the data's null wave ends there
    assert res["null_data_to_output"] is None and res["null_data_end"] == "cut", res
    start, end = res["null_data_path"].split(" -> ")
    assert start[0] in "AB" and end.split("/")[1] in ("A_T", "A_F"), res
    assert any(end.startswith(inst + "/") for inst, _ in facts["hold"]), res


@pytest.mark.parametrize("marker", ["PATH eval", "PATH null_reset", "PATH null_data", "POWER",
                                    "AREA"])
def test_block_sta_section_missing_fails(sta_out, marker):
    out, facts = sta_out
    cut = out.replace(f"\n{marker}\n", "\n")
    assert cut != out
    with pytest.raises(block_sta.StaError, match=re.escape(repr(marker))):
        block_sta.parse(cut, "dualrail", facts)


def test_block_sta_arrival_garbled_fails(sta_out):
    out, facts = sta_out
    text = _section(out, "PATH eval")
    arr = re.search(r"^(\s*)(\S+)(\s+data arrival time)", text, re.M)
    bad = out.replace(text, text.replace(arr.group(0), f"{arr.group(1)}1.2x3{arr.group(3)}", 1))
    with pytest.raises(block_sta.StaError, match="not a number"):
        block_sta.parse(bad, "dualrail", facts)
    gone = out.replace(text, text.replace(arr.group(0), "", 1))
    with pytest.raises(block_sta.StaError, match="data arrival time"):
        block_sta.parse(gone, "dualrail", facts)


@pytest.mark.parametrize("name", ["eval", "null_reset"])
def test_block_sta_path_not_found_fails(sta_out, name):
    out, facts = sta_out
    text = _section(out, f"PATH {name}")
    with pytest.raises(block_sta.StaError, match=f"no {name} path"):
        block_sta.parse(out.replace(text, "\nNo paths found.\n"), "dualrail", facts)


def _cuts(out, facts):
    """[(arrival, pin, section text)] of the RREG data pins, latest first."""
    res = []
    for inst, cell in facts["hold"]:
        for pin in block_sta.HOLD_PINS[cell]:
            text = _section(out, f"CUT {inst}/{pin}")
            res.append((block_sta.cut_path(f"{inst}/{pin}", text)[0], f"{inst}/{pin}", text))
    return sorted(res, reverse=True)


def test_block_sta_cut_pin_missing_or_cut_short_fails(sta_out):
    out, facts = sta_out
    _, pin, text = _cuts(out, facts)[-1]
    with pytest.raises(block_sta.StaError, match=re.escape(repr(f"CUT {pin}"))):
        block_sta.parse(out.replace(f"\nCUT {pin}\n", "\n"), "dualrail", facts)
    last = text.rstrip().splitlines()[-1]
    with pytest.raises(block_sta.StaError, match=f"not falling at it"):
        block_sta.parse(out.replace(text, text.replace(last, "")), "dualrail", facts)


def _from_reset(text: str) -> str:
    return re.sub(r"^(\s*\S+\s+\S+\s+v\s+)\S+( \(in\))", r"\1RESET\2", text, count=1, flags=re.M)


def test_block_sta_cut_path_from_reset(sta_out):
    """A cut pin whose latest fall starts at RESET: below the data's latest (just inside) the
    data figure stands; the latest of all (just past) leaves the data figure undecided."""
    out, facts = sta_out
    cuts = _cuts(out, facts)
    (t0, pin0, text0), (t1, _, _) = cuts[0], cuts[1]
    assert t0 > t1, "the two latest cut pins tie: the test needs a strict latest"
    _, _, text_low = cuts[-1]
    res = block_sta.parse(out.replace(text_low, _from_reset(text_low)), "dualrail", facts)
    assert res["null_data"] == t0 and res["null_data_path"].endswith(pin0)
    with pytest.raises(block_sta.StaError, match="undecided"):
        block_sta.parse(out.replace(text0, _from_reset(text0)), "dualrail", facts)


def test_block_sta_counts_must_match_the_netlist(sta_out):
    out, facts = sta_out
    fewer = dict(facts, hold=facts["hold"][1:])
    with pytest.raises(block_sta.StaError, match="not the routed netlist's"):
        block_sta.parse(out, "dualrail", fewer)


def test_block_sta_without_reset_says_so(sta_out):
    """A block without RESET: its output says NO_RESET_PORT and the result reset_port false,
    null_reset None; without that line it is an error."""
    out, facts = sta_out
    no_reset = dict(facts, inputs=[p for p in facts["inputs"] if p != block_sta.RESET])
    n = re.search(r"^COUNT (\d+) ", out, re.M)
    text = out.replace(n.group(0), f"COUNT {int(n.group(1)) - 1} ")
    marked = text.replace("\nPATH null_reset\n", "\nNO_RESET_PORT\nPATH null_reset_unread\n")
    res = block_sta.parse(marked, "dualrail", no_reset)
    assert res["reset_port"] is False and res["null_reset"] is None and res["null_data"] > 0
    with pytest.raises(block_sta.StaError, match="NO_RESET_PORT"):
        block_sta.parse(text, "dualrail", no_reset)


def test_block_sta_script_without_reset_has_no_reset_path(tmp_path):
    facts = dict(block_sta.EXAMPLE_FACTS, inputs=["A_*", "B_*"])
    text = block_sta.script(tmp_path / "a.odb", tmp_path / "a.spef", [], "dualrail", facts)
    assert "NO_RESET_PORT" in text and "RESET" not in text.replace("NO_RESET_PORT", "")


def test_block_sta_netlist_garbled_fails(tmp_path):
    bad = tmp_path / "6_final.v"
    bad.write_text("module m (A, P);\n  inpt A;\n  output P;\nendmodule\n")
    with pytest.raises(block_sta.StaError, match="no input port"):
        block_sta.netlist_facts(bad)
    with pytest.raises(block_sta.StaError, match="missing"):
        block_sta.netlist_facts(tmp_path / "none.v")


# --- the report -------------------------------------------------------------------------------
def test_report_needs_both_null_figures():
    ok = {"corner": "tt", "null_data": 0.9, "reset_port": True, "null_reset": 2.4}
    assert mult_report._nulls(ok) == (0.9, 2.4) and mult_report._null(ok) == 2.4
    assert mult_report._nulls(dict(ok, reset_port=False, null_reset=None)) == (0.9, None)
    for bad, what in ((dict(ok, null_data=None), "null_data"),
                      (dict(ok, null_reset=None), "null_reset"),
                      ({k: v for k, v in ok.items() if k != "reset_port"}, "RESET port")):
        with pytest.raises(mult_report.MissingInput, match=what):
            mult_report._nulls(bad)


# --- ngspice on the routed block ------------------------------------------------------------
def _spice(log: str) -> dict:
    return mult_spice.results(N, mult_spice.schedule(N), log, 0.0)


def test_spice_stand_in_log_passes():
    res = _spice(spice_log(N))
    assert res["errors"] == [] and res["evaluation delay worst ns"] == 1.0
    assert res["energy per operation pJ (100 MHz, mean)"] == pytest.approx(
        2e-12 * mult_spice.CORNERS["tt"].vdd * 1e12)


@pytest.mark.parametrize("kind, limit, sign", [("h", "FUNC_HIGH", -1), ("l", "FUNC_LOW", +1)])
def test_spice_rail_level_limits(kind, limit, sign):
    """A rail at its level limit passes; just past it the vector is wrong."""
    vdd = mult_spice.CORNERS["tt"].vdd
    at = getattr(mult_spice, limit) * vdd
    assert _spice(spice_log(N, {f"{kind}2_3": at}))["errors"] == []
    errs = _spice(spice_log(N, {f"{kind}2_3": at + sign * 1e-3}))["errors"]
    assert len(errs) == 1 and "did not evaluate cleanly" in errs[0]


@pytest.mark.parametrize("name", ["q3", "e2_5", "n1_0", "h0_0"])
def test_spice_log_without_a_measurement_fails(name):
    with pytest.raises(SimError, match=f"missing: {name}"):
        _spice(spice_log(N, drop=[name]))


def test_spice_log_garbled_or_failed_measurement_fails():
    log = spice_log(N)
    q3 = re.search(r"^q3\s*=.*$", log, re.M).group(0)
    with pytest.raises(SimError, match="garbled"):
        _spice(log.replace(q3, "q3                  =  -2.0x-12"))
    failed = spice_log(N, drop=["q4"]) + " .meas tran q4 integ i(vdd) from=40.5n to=50.5n failed!\n"
    with pytest.raises(SimError, match="q4"):
        _spice(failed)
    # a delay that ngspice reports failed (a rail that never crossed) is a wrong vector
    never = spice_log(N, drop=["e1_2"]) + " .meas tran e1_2 trig at=15.6n targ v(x) val=0.6 failed!\n"
    errs = _spice(never)["errors"]
    assert len(errs) == 1 and "did not evaluate cleanly" in errs[0]


# --- the Icarus bench -------------------------------------------------------------------------
def _generated():
    return make_target(BUILD / TOP / f"{TOP}.v")


def test_icarus_netlist_with_syntax_error_fails(tmp_path):
    net = _generated().read_text()
    bad = tmp_path / f"{TOP}.v"
    bad.write_text(net.replace(");", ")", 1))              # the first instance's ';' dropped
    with pytest.raises(icarus_bench.CompileError, match="iverilog failed"):
        icarus_bench.run(N, [MODELS, bad], tmp_path / "run")
    with pytest.raises(icarus_bench.CompileError):
        icarus_bench.main([str(MODELS), str(bad), "--width", str(N), "--out",
                           str(tmp_path / "r.json")])
    assert not (tmp_path / "r.json").exists()


def test_icarus_run_cut_before_the_verdict_fails(tmp_path):
    cut = tmp_path / f"{TOP}.v"
    cut.write_text(_generated().read_text().replace("endmodule", "  initial #30 $finish;\nendmodule"))
    with pytest.raises(icarus_bench.BenchError, match="0 verdict lines"):
        icarus_bench.run(N, [MODELS, cut], tmp_path / "run")


@pytest.mark.parametrize("out, vectors, want", [
    ("ALL_PASS 345 vectors\n", 345, True),
    ("MISMATCH 1 x 2: ...\nFAILED 1\n", 345, False),
    ("", 345, "0 verdict lines"),
    ("MISMATCH null: ...\n", 345, "0 verdict lines"),
    ("ALL_PASS 345 vectors\nFAILED 1\n", 345, "2 verdict lines"),
    ("MISMATCH 1 x 2: ...\nALL_PASS 345 vectors\n", 345, "beside a MISMATCH"),
    ("ALL_PASS 344 vectors\n", 345, "for 345 vectors"),
], ids=["pass", "fail", "empty", "mismatch-only", "two", "pass-with-mismatch", "count"])
def test_icarus_verdict(out, vectors, want):
    if isinstance(want, bool):
        assert icarus_bench.passed(out, vectors) is want
    else:
        with pytest.raises(icarus_bench.BenchError, match=want):
            icarus_bench.passed(out, vectors)


# --- the cycle time ---------------------------------------------------------------------------
def test_cycle_missing_or_garbled_netlist_fails(tmp_path):
    net = _generated()
    bad = tmp_path / "garbled.v"
    bad.write_text(net.read_text().replace("endmodule", ""))
    for netlist in (tmp_path / "absent.v", bad):
        with pytest.raises(icarus_bench.CompileError):
            cycle.measure(MODELS, netlist, netlist, N)


def test_cycle_bench_failing_even_long_fails(tmp_path):
    """A netlist whose product bit 0 has its rails swapped fails at every phase length: an
    error, no figure."""
    text = _generated().read_text()
    m = re.search(r"^\s*assign P_T\[0\] = (\w+)_T;\n\s*assign P_F\[0\] = \1_F;", text, re.M)
    assert m, "P[0]'s assigns not found in the generated netlist"
    bad = tmp_path / "wrong.v"
    bad.write_text(text.replace(m.group(0), f"  assign P_T[0] = {m.group(1)}_F;\n"
                                            f"  assign P_F[0] = {m.group(1)}_T;"))
    with pytest.raises(RuntimeError, match="fails even at"):
        cycle.measure(MODELS, bad, bad, N)


@pytest.mark.parametrize("edge", [2.5, 7.31])
def test_cycle_bisection_finds_the_edge(edge):
    """Just inside the found length the stand-in bench passes, a resolution step below it fails."""
    t = cycle.shortest(lambda x: x >= edge)
    assert edge <= t <= edge + cycle.RESOLUTION_NS
    assert t - cycle.RESOLUTION_NS < edge
    with pytest.raises(RuntimeError, match="fails even at"):
        cycle.shortest(lambda x: False)


# --- the kit twin zero-delay ------------------------------------------------------------------
def test_kit_nodelay_models(tmp_path):
    out = tmp_path / "sg13g2_stdcell_nodelay.v"
    src = (KIT_V / "sg13g2_stdcell.v").read_text()
    removed = kit_icarus.nodelay(KIT_V / "sg13g2_stdcell.v", out)
    text = out.read_text()
    assert removed == len(re.findall(r"^\s*specify\b", src, re.M)) > 0
    assert not re.search(r"^\s*(end)?specify\b", text, re.M)
    mods = lambda t: re.findall(r"^\s*module\s+(\w+)", t, re.M)
    assert mods(text) == mods(src)
    with pytest.raises(ValueError, match="no specify block"):
        kit_icarus.nodelay(out, tmp_path / "again.v")
    cut = tmp_path / "cut.v"
    cut.write_text(src.replace("endspecify", "", 1))
    with pytest.raises(ValueError, match="left|module count"):      # an unmatched block
        kit_icarus.nodelay(cut, tmp_path / "cut_nodelay.v")


def test_kit_twin_zero_delay_bench(tmp_path):
    """The kit twin synthesised into kit cells runs the zero-delay bench right; with one NAND2
    turned into a NOR2 it fails (MISMATCH lines, exit 1); cut short, it does not compile."""
    net = kit_cells_netlist(N, tmp_path / "syn")
    models = tmp_path / "sg13g2_stdcell_nodelay.v"
    args = [str(KIT_V / "sg13g2_stdcell.v"), str(KIT_V / "sg13g2_udp.v"), "--width", str(N),
            "--models-out", str(models)]
    assert kit_icarus.main(args[:2] + [str(net)] + args[2:] + ["--out", str(tmp_path / "ok.json")]) == 0
    text = net.read_text()
    assert "sg13g2_nand2_1 " in text, "no NAND2 in the synthesised twin to damage"
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace("sg13g2_nand2_1 ", "sg13g2_nor2_1 ", 1))
    assert kit_icarus.main(args[:2] + [str(bad)] + args[2:] + ["--out", str(tmp_path / "bad.json")]) == 1
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text.replace("endmodule", "", 1))
    with pytest.raises(icarus_bench.CompileError):
        kit_icarus.main(args[:2] + [str(garbled)] + args[2:] + ["--out", str(tmp_path / "g.json")])


def test_mult4_target_runs_the_kit_twin_bench():
    """`make -n -B mult4` lists the zero-delay bench on the kit twin's routed netlist."""
    p = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), f"mult{N}"], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr[-3000:]
    line = [l for l in p.stdout.splitlines() if "demo/mult4/kit_icarus.py" in l]
    assert line, p.stdout[-3000:]
    kit_res = BUILD / f"mult{N}_kit" / "results" / "ihp-sg13g2" / f"mult{N}_kit" / "base"
    assert f"{kit_res.relative_to(ROOT)}/6_final.v" in line[0] and f"--width {N}" in line[0]
    assert "sg13g2_stdcell_nodelay.v" in p.stdout
