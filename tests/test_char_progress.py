"""What the Liberty characterisation prints while it runs and at its end, on stand-in benches
(no ngspice: asdlib.char.bench.arc_tables, pin_caps and asdlib.char.leakage.leakage replaced,
the pool's forked workers inheriting the replacements): one line per cell as it is finished,
"cell i of n", with the arcs done so far, the last one with every arc; the table values
counted from the data; the CLI's closing line with the table values, the core-seconds per
table value and the wall time; a bench that fails stops the run with its error, no cell it
belongs to reported done.
"""
import re

import pytest

from asdlib.cells import CELLS
from asdlib.char import bench, leakage, liberty
from asdlib.char import config as K
from asdlib.char.dualrail import arcs
from asdlib.char.netlist import PEX_DIR
from conftest import make_target
from asdlib import BUILD

CELLS_RUN = ["asdc_and2_1", "asdc_rreg_1"]


def stand_in_tables(cell, netlist, corner, arc, root=None):
    if arc["pin"] == "BROKEN":
        raise RuntimeError("stand-in bench failure")
    tabs = bench.ARC_TABLES[arc.get("kind", "combinational")]
    return {t: [[0.1] * len(K.LOADS_PF) for _ in K.SLEWS_NS] for t in tabs}


def stand_in_caps(cell, netlist, corner, states, root=None):
    return {p: (0.001, 0.001) for p in states}


def stand_in_leakage(cell, netlist, corner, states, root=None):
    return [1.0] * len(states)


@pytest.fixture
def stand_ins(monkeypatch):
    for c in CELLS_RUN:
        make_target(BUILD / "pex" / f"{c}.spice")
        make_target(BUILD / "gds" / f"{c}.gds")
    monkeypatch.setattr(bench, "arc_tables", stand_in_tables)
    monkeypatch.setattr(bench, "pin_caps", stand_in_caps)
    monkeypatch.setattr(leakage, "leakage", stand_in_leakage)


def netlists():
    return {c: PEX_DIR / f"{c}.spice" for c in CELLS_RUN}


def test_a_line_per_cell_and_every_arc_at_the_end(stand_ins):
    lines = []
    data = liberty.characterise(CELLS_RUN, "tt", netlists(), workers=2, progress=lines.append)
    n_arcs = sum(len(arcs(CELLS[c])) for c in CELLS_RUN)
    assert len(lines) == len(CELLS_RUN), lines
    got = [re.fullmatch(r"tt: cell (\d+) of (\d+) \((\w+)\) done, arcs (\d+) of (\d+)", l) for l in lines]
    assert all(got), lines
    assert [int(m.group(1)) for m in got] == [1, 2]
    assert {m.group(3) for m in got} == set(CELLS_RUN)
    assert all(int(m.group(2)) == 2 and int(m.group(5)) == n_arcs for m in got)
    done = [int(m.group(4)) for m in got]
    assert done == sorted(done) and done[-1] == n_arcs
    # the cell reported first had all of its arcs done by then
    assert done[0] >= len(arcs(CELLS[got[0].group(3)]))
    per_table = len(K.SLEWS_NS) * len(K.LOADS_PF)
    want = sum(len(bench.ARC_TABLES[a.get("kind", "combinational")]) * per_table
               for c in CELLS_RUN for a in arcs(CELLS[c]))
    assert liberty.table_values(data) == want


def test_a_failing_bench_stops_the_run(stand_ins, monkeypatch):
    real = liberty.arcs

    def with_broken(spec):
        out = real(spec)
        if spec.name == "asdc_rreg_1":
            out[0] = dict(out[0], pin="BROKEN")
        return out
    monkeypatch.setattr(liberty, "arcs", with_broken)
    lines = []
    with pytest.raises(RuntimeError, match="stand-in bench failure"):
        liberty.characterise(CELLS_RUN, "tt", netlists(), workers=2, progress=lines.append)
    assert not any("asdc_rreg_1" in l for l in lines), lines


def test_the_closing_line(stand_ins, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(liberty, "sta_reads_clean", lambda path: (True, ""))
    out = tmp_path / "stand_in.lib"
    assert liberty.main([*CELLS_RUN, "--corner", "tt", "--out", str(out), "--workers", "2"]) == 0
    text = capsys.readouterr().out
    m = re.search(r"^tt: 2 cells, (\d+) table values, (\d+) core-seconds \(([\d.]+) per table "
                  r"value\), (\d+) s wall$", text, re.M)
    assert m, text
    assert int(m.group(1)) == liberty.table_values(
        liberty.characterise(CELLS_RUN, "tt", netlists(), workers=1))
    assert text.count(" done, arcs ") == 2
