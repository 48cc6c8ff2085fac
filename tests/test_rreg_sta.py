"""The RREGs (asdc_rreg_1, asdd_rreg_1) timed through by plain OpenSTA, as any user reads our
Liberty: no rewritten copy, no option of ours.

The block: rreg_add2, a 2-bit ripple adder of asdc_xor2_1 / asdc_and2_1 / asdc_facarry_1
whose sum bits go through an RREG each to the outputs (S0 through asdc_rreg_1, S1 through
asdd_rreg_1; the carry out C2 straight), RESET a primary input; its gate-level Verilog is
written here (adder_netlist). The constraints are demo/common/constraint.sdc (the dual-rail
blocks' virtual clock, I/O delays, input transition, output load).

Two Liberty files, both written by asdlib.char.liberty.write_library:
- synthetic: the data dict write_library takes, built from each cell's arcs
  (asdlib.char.dualrail.arcs: kinds, senses, sides) with flat tables (every entry one value:
  SYN below), so each arc's delay in a path is exactly known; the tables each arc has are the
  ones characterisation gives its kind (asdlib.char.bench.ARC_TABLES);
- real: the tt library `make` characterises in ngspice from the extracted netlists
  (build/lib), the RESET-falling (re-evaluation) rise of the RREGs among its tables.
On each: sta reads the block with no "unclocked" warning; a path runs from a data input rail
through the RREG's input arc (A_T -> Y_T, rise) to the output rail; RESET's paths through the
RREG exist for both of its edges (rising: output falls; falling: output rises again).
And the just-past form (just_past: the RREG as a latch group per output rail, enable = data_in
= the input rail, clear = RESET, function IQ_<rail>, input arcs rising_edge, RESET arcs clear,
as the writer wrote it before) on the same block: unclocked latch pins and no input -> output
path, so the difference is the Liberty form's.
"""
import re
import subprocess

import pytest

from asdlib import BUILD, ROOT
from asdlib.cells import CELLS
from asdlib.char import bench, liberty
from asdlib.char import config as K
from asdlib.char.dualrail import arcs
from asdlib.corners import CORNERS
from conftest import WORK_ROOT, make_target

WORK = WORK_ROOT / "test_rreg_sta"
TOP = "rreg_add2"
CELLS_USED = ("asdc_and2_1", "asdc_xor2_1", "asdc_facarry_1", "asdc_rreg_1", "asdd_rreg_1")
RREGS = ("asdc_rreg_1", "asdd_rreg_1")
SDC = ROOT / "demo" / "common" / "constraint.sdc"
# the RREG each sum bit goes through: (output, instance, cell)
THROUGH = (("S0", "u_r0", "asdc_rreg_1"), ("S1", "u_r1", "asdd_rreg_1"))
# synthetic tables (ns): logic cells' rise / fall, the RREG's input arc (rise only), its RESET
# arc (rise: RESET falling re-evaluates; fall: RESET rising nulls), every transition
SYN = dict(rise=0.1, fall=0.2, rreg_rise=0.3, reset_rise=0.25, reset_fall=0.35, slew=0.05)


# --- the block -------------------------------------------------------------------------------
def _inst(cell: str, name: str, conn: dict[str, str]) -> str:
    """An instance; conn maps each dual-rail input / output to a signal (its _T / _F rails
    connected pin by pin), RESET to a net."""
    spec = CELLS[cell]
    pins = []
    for p in spec.inputs + spec.outputs:
        pins += [f".{p}_{r}({conn[p]}_{r})" for r in "TF"]
    pins += [f".{p}({conn[p]})" for p in spec.extra_inputs]
    return f"  {cell} {name} ({', '.join(pins)});"


def adder_netlist() -> str:
    """rreg_add2: S1 S0 = A1 A0 + B1 B0 (each dual-rail), carry out C2; S0 and S1 through RREGs."""
    rails = lambda names: [f"{n}_{r}" for n in names for r in "TF"]
    ins = rails(("A0", "A1", "B0", "B1")) + ["RESET"]
    outs = rails(("S0", "S1", "C2"))
    L = [f"module {TOP} ({', '.join(ins + outs)});",
         f"  input {', '.join(ins)};", f"  output {', '.join(outs)};",
         f"  wire {', '.join(rails(('s0', 'c1', 'p1', 's1')))};",
         _inst("asdc_xor2_1", "u_s0", dict(A="A0", B="B0", Y="s0")),
         _inst("asdc_and2_1", "u_c1", dict(A="A0", B="B0", Y="c1")),
         _inst("asdc_xor2_1", "u_p1", dict(A="A1", B="B1", Y="p1")),
         _inst("asdc_xor2_1", "u_s1", dict(A="p1", B="c1", Y="s1")),
         _inst("asdc_facarry_1", "u_c2", dict(A="A1", B="B1", C="c1", Y="C2")),
         _inst("asdc_rreg_1", "u_r0", dict(A="s0", RESET="RESET", Y="S0")),
         _inst("asdd_rreg_1", "u_r1", dict(A="s1", RESET="RESET", Y="S1")),
         "endmodule", ""]
    return "\n".join(L)


# --- Liberty data ----------------------------------------------------------------------------
def _flat(v):
    return [[v] * len(K.LOADS_PF) for _ in K.SLEWS_NS]


def synthetic_data() -> dict:
    """{cell: data} as asdlib.char.liberty.characterise returns it, with flat tables (SYN)."""
    data = {}
    for cell in CELLS_USED:
        spec = CELLS[cell]
        out = []
        for arc in arcs(spec):
            if spec.reset == "hold":
                r, f = ((SYN["reset_rise"], SYN["reset_fall"]) if arc["pin"] == "RESET"
                        else (SYN["rreg_rise"], None))
            else:
                r, f = SYN["rise"], SYN["fall"]
            vals = dict(cell_rise=r, rise_transition=SYN["slew"], cell_fall=f,
                        fall_transition=SYN["slew"])
            kind = arc.get("kind", "combinational")
            out.append(dict(arc, tables={t: _flat(vals[t]) for t in bench.ARC_TABLES[kind]}))
        data[cell] = dict(area=10.0, arcs=out, caps={p: (0.002, 0.002) for p in spec.input_pins},
                          leak=[100.0] * len(liberty.leak_states(spec)))
    return data


def just_past(data: dict, corner: str = "tt") -> str:
    """The Liberty text of `data` in the form the writer gave an RREG before: per output rail a
    latch group (enable = data_in = the input rail, clear = RESET), function IQ_<rail>, its
    input arcs rising_edge (rise tables), its RESET arcs clear (fall tables)."""
    old = {}
    for cell, d in data.items():
        if CELLS[cell].reset != "hold":
            old[cell] = d
            continue
        a = []
        for arc in d["arcs"]:
            if arc["pin"] == "RESET":
                a.append(dict(arc, kind="clear", tables={t: v for t, v in arc["tables"].items()
                                                         if "fall" in t}))
            else:
                a.append(dict(arc, kind="rising_edge"))
        old[cell] = dict(d, arcs=a)
    text = liberty.write_library(old, corner)
    for cell in RREGS:
        head = text.index(f"  cell ({cell}) {{")
        end = text.find("\n  cell (", head + 1)
        end = len(text) if end < 0 else end
        seg = text[head:end]
        seg = re.sub(r"\n    /\* RREG:.*?\*/", "", seg, flags=re.S)
        latches = []
        for pin in CELLS[cell].output_pins:
            a = next(x["pin"] for x in old[cell]["arcs"] if x["out"] == pin and x["pin"] != "RESET")
            latches += [f"    latch (IQ_{pin}, IQN_{pin}) {{", f'      enable : "{a}";',
                        f'      data_in : "{a}";', '      clear : "RESET";', "    }"]
            seg, n = re.subn(rf'(pin \({pin}\) \{{[^}}]*?function : )"[^"]*"', rf'\1"IQ_{pin}"', seg)
            assert n == 1, (cell, pin)
        seg = seg.replace("    pg_pin (VDD) {", "\n".join(latches) + "\n    pg_pin (VDD) {", 1)
        text = text[:head] + seg + text[end:]
    return text


# --- sta ----------------------------------------------------------------------------------------
QUERIES = {   # name: report_checks arguments (max paths); the output ports are rails of S0 / S1
    "eval_S0": "-from [get_ports A0_T] -to [get_ports S0_T]",
    "eval_S1": "-from [get_ports A1_T] -to [get_ports S1_T]",
    "reset_rise_S0": "-rise_from [get_ports RESET] -to [get_ports S0_T]",
    "reset_fall_S0": "-fall_from [get_ports RESET] -to [get_ports S0_T]",
    "reset_rise_S1": "-rise_from [get_ports RESET] -to [get_ports S1_F]",
    "reset_fall_S1": "-fall_from [get_ports RESET] -to [get_ports S1_F]",
}


def run_sta(lib_text: str, tag: str) -> tuple[str, dict[str, str]]:
    """(everything sta printed, {query: its report}) for the block read with the Liberty text."""
    work = WORK / tag
    work.mkdir(parents=True, exist_ok=True)
    lib = work / f"{tag}.lib"
    lib.write_text(lib_text)
    net = work / f"{TOP}.v"
    net.write_text(adder_netlist())
    L = [f"read_liberty {{{lib}}}", f"read_verilog {{{net}}}", f"link_design {TOP}",
         f"read_sdc {{{SDC}}}", "check_setup -verbose"]
    for name, args in QUERIES.items():
        L.append(f'puts "QUERY {name}"; report_checks -path_delay max {args} '
                 "-fields {input_pins} -digits 4")
    L += ['puts "QUERY end"', "exit"]
    tcl = work / "sta.tcl"
    tcl.write_text("\n".join(L) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=work)
    out = p.stdout + p.stderr
    (work / "sta.log").write_text(out)
    assert p.returncode == 0, out[-3000:]
    reports = {}
    for block in out.split("QUERY ")[1:]:
        name, _, body = block.partition("\n")
        reports[name.strip()] = body
    return out, reports


def path_rows(report: str) -> list[tuple[float, float, str, str]]:
    """(incr, arrival, edge ^/v, point) of each row of a path's data arrival section."""
    rows = []
    for line in report.splitlines():
        m = re.match(r"^\s*([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)", line)
        if m and "external delay" not in line:
            rows.append((float(m.group(1)), float(m.group(2)), m.group(3), m.group(4)))
        if "data arrival time" in line:
            break
    return rows


def arrival(report: str) -> float:
    m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", report, re.M)
    assert m, report
    return float(m.group(1))


def _row(rows, point):
    return next(r for r in rows if r[3] == point)


def check_timed_through(out: str, reports: dict) -> None:
    """The block is timed through its RREGs: no unclocked pins, every query finds its path."""
    assert "unclocked" not in out.lower() and "unconstrained" not in out.lower(), out
    for name, rep in reports.items():
        if name != "end":
            assert "No paths found" not in rep, f"{name}:\n{rep}"
    for y, inst, _ in THROUGH:
        rows = path_rows(reports[f"eval_{y}"])
        pts = [r[3] for r in rows]
        # the data input's rise reaches the RREG's input rail and through it the output rail
        assert f"{inst}/A_T" in pts and f"{inst}/Y_T" in pts and f"{y}_T" in pts, reports[f"eval_{y}"]
        assert _row(rows, f"{inst}/Y_T")[2] == "^", reports[f"eval_{y}"]
    for y, inst, _ in THROUGH:
        rail = "T" if y == "S0" else "F"
        for edge, out_edge in (("rise", "v"), ("fall", "^")):
            rep = reports[f"reset_{edge}_{y}"]
            rows = path_rows(rep)
            assert rows[0][3] == "RESET" and rows[0][2] == ("^" if edge == "rise" else "v"), rep
            assert _row(rows, f"{inst}/RESET")[2] == rows[0][2], rep
            assert _row(rows, f"{inst}/Y_{rail}")[2] == out_edge, rep


# --- tests --------------------------------------------------------------------------------------
def test_rreg_arcs_are_an_evaluating_stage():
    """The arcs the writer takes: the input rail's evaluate only, RESET's both edges."""
    for cell in RREGS:
        for a in arcs(CELLS[cell]):
            if a["pin"] == "RESET":
                assert (a["kind"], a["sense"]) == ("combinational", "negative_unate"), a
            else:
                assert a["kind"] == "combinational_rise" and "sense" not in a, a


def test_synthetic_library_timed_through():
    data = synthetic_data()
    text = liberty.write_library(data, "tt")
    assert "latch (" not in text and "IQ_" not in text
    out, reports = run_sta(text, "synthetic")
    check_timed_through(out, reports)
    # exact delays: A0 -> XOR2 (rise) -> asdc_rreg_1 (its input arc) -> S0_T
    rows = path_rows(reports["eval_S0"])
    assert _row(rows, "u_r0/Y_T")[0] == pytest.approx(SYN["rreg_rise"], abs=1e-4)
    assert arrival(reports["eval_S0"]) == pytest.approx(SYN["rise"] + SYN["rreg_rise"], abs=1e-4)
    for y, inst, _ in THROUGH:
        rail = "T" if y == "S0" else "F"
        for edge, key in (("rise", "reset_fall"), ("fall", "reset_rise")):
            rows = path_rows(reports[f"reset_{edge}_{y}"])
            assert _row(rows, f"{inst}/Y_{rail}")[0] == pytest.approx(SYN[key], abs=1e-4)


def test_just_past_latch_form_is_not_timed_through():
    """The same data in the latch form: sta finds the latches unclocked and no path from the
    inputs through an RREG (the difference the Liberty form makes)."""
    text = just_past(synthetic_data())
    assert text.count("latch (IQ_") == 4 and "timing_type : clear;" in text
    out, reports = run_sta(text, "just_past")
    assert "unclocked register/latch pins" in out and "unconstrained endpoints" in out, out
    for y, _, _ in THROUGH:
        assert "No paths found" in reports[f"eval_{y}"], reports[f"eval_{y}"]


@pytest.fixture(scope="module")
def real_lib():
    """The library `make` characterises at tt from the extracted netlists (build/lib): what
    a user reads."""
    return make_target(BUILD / "lib" / f"{CORNERS['tt'].liberty_name}.lib")


def test_real_library_timed_through(real_lib):
    from asdlib.char import libread
    lib = libread.read(real_lib)
    for cell in RREGS:
        for y in ("Y_T", "Y_F"):
            # the RESET-falling re-evaluation has its own measured rise table
            _, _, rows = libread.table(lib, cell, y, "RESET", "cell_rise")
            _, _, falls = libread.table(lib, cell, y, "RESET", "cell_fall")
            assert all(0 < v < 2.0 for r in rows + falls for v in r)
    out, reports = run_sta(real_lib.read_text(), "real")
    check_timed_through(out, reports)
    # the input arc's delay in the path: the real table at the path's slew and load, > 0
    for y, inst, _ in THROUGH:
        rows = path_rows(reports[f"eval_{y}"])
        assert _row(rows, f"{inst}/Y_T")[0] > 0.02, reports[f"eval_{y}"]
