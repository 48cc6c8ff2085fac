"""Kit LVS alone fails damaged copies of every cell of the Makefile's CELLS (the recipes of
tests/cases/lvs_damage.py, a fixed list, no sample), and passes their undamaged controls:
  w_past_grid  the first MOS line's W one grid step larger           -> mismatch
  wrap         the cell under a wrapper cell, by position            -> match
  swap         the same, the cell's first two .SUBCKT ports swapped   -> mismatch, with the
               wrapper's swapped pins paired crosswise in the report
and, on asdc_and2_1, the band around the tolerance for W and L (+/- INSIDE_REL match,
+/- OUTSIDE_REL mismatch): the tolerance is the deck's, one for every MOS, so the changes
inside it run on one cell. The W / L copies are compared against build/gds/<cell>.gds itself
(kit DRC clean: `make drc`); the wrappers add only text labels to the cell, and one kit DRC run
on a GDS holding every wrapper must be clean. The LVS and DRC runs go through
asdlib.signoff.lvs.run_lvs / asdlib.signoff.drc.run_drc, two at a time, each in a run dir of
its own under build/test/test_lvs_damage/."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from asdlib import BUILD
from asdlib.cells import CELLS as SPECS
from asdlib.signoff import cell_gds
from asdlib.signoff.drc import format_result as drc_text, run_drc
from asdlib.signoff.lvs import format_result, run_lvs
from cases import lvs_damage as D
from conftest import WORK_ROOT, make_targets, makefile_cells

WORK = WORK_ROOT / "test_lvs_damage"
CELLS = makefile_cells()
CASES = {"w_past_grid": False, "wrap": True, "swap": False}  # case -> match
BAND_CELL = "asdc_and2_1"
BAND = [(p, s * r, r == D.INSIDE_REL) for p in ("w", "l") for r in (D.INSIDE_REL, D.OUTSIDE_REL)
        for s in (1, -1)]                                    # (parameter, rel, match)
WORKERS = 2                 # kit runs at a time


def _band_id(p, rel):
    return f"{p}_{'p' if rel > 0 else 'm'}{abs(rel):g}"


def _band_key(p, rel):
    return (BAND_CELL, _band_id(p, rel))


def _jobs() -> dict:
    """key -> (gds, cdl, top, run dir, what) of every LVS run, the copies written now."""
    jobs = {}
    for cell in CELLS:
        d = WORK / cell
        cdl, what = D.w_past_grid(cell, d)
        jobs[(cell, "w_past_grid")] = (cell_gds(cell), cdl, cell, d / "lvs_w_past_grid", what)
        for case, swap in (("wrap", False), ("swap", True)):
            gds, cdl, top, what = D.wrapper(cell, d, swap=swap)
            jobs[(cell, case)] = (gds, cdl, top, d / f"lvs_{case}", what)
    for p, rel, _ in BAND:
        d = WORK / BAND_CELL / "band"
        cdl, what = D.scaled(BAND_CELL, d, p, rel)
        jobs[_band_key(p, rel)] = (cell_gds(BAND_CELL), cdl, BAND_CELL,
                                   d / f"lvs_{_band_id(p, rel)}", what)
    return jobs


@pytest.fixture(scope="module")
def runs():
    """Every cell's GDS and kit DRC as `make` builds them, then the wrappers' DRC and every LVS
    run started on a pool of WORKERS; key -> (future, gds, what)."""
    make_targets(*(BUILD / "ok" / "drc" / f"{cell}.ok" for cell in CELLS))
    jobs = _jobs()
    all_gds = D.wrappers_gds([jobs[(cell, "wrap")][0] for cell in CELLS],
                             WORK / "drc" / "lvs_wrappers.gds")
    with ThreadPoolExecutor(WORKERS) as pool:
        out = {"drc": (pool.submit(run_drc, all_gds, top="lvs_wrappers", run_dir=WORK / "drc"
                                   / "run"), all_gds, "every wrapper in one GDS")}
        for key, (gds, cdl, top, run_dir, what) in jobs.items():
            out[key] = (pool.submit(run_lvs, gds, cdl, top, run_dir=run_dir), gds, what)
        yield out
        for f, _, _ in out.values():
            f.cancel()


def _pin_pairs(report) -> set:
    """(layout pin, reference pin) names of the wrapper circuit in an LVS report."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(report))
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        if cp.first() is not None and cp.first().name.startswith("wrap_"):
            return {((pp.first().name() if pp.first() else None) or "",
                     (pp.second().name() if pp.second() else None) or "")
                    for pp in xref.each_pin_pair(cp)}
    raise AssertionError(f"no wrapper circuit in {report}")


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_damaged_copy(runs, cell, case):
    fut, gds, what = runs[(cell, case)]
    r = fut.result()
    print(what, "\n", format_result(r))
    assert r.match == CASES[case], f"{what}: {format_result(r)}"
    if case.startswith("w_"):
        # the layout compared is the cell's own GDS, the one `make drc` ran the kit DRC on
        assert gds == cell_gds(cell)
    else:
        pairs = {(a.upper(), b.upper()) for a, b in _pin_pairs(r.report)}
        ports = [p.upper() for p in SPECS[cell].ports]
        if case == "wrap":
            assert pairs == {(p, p) for p in ports}, pairs
        else:
            # the swap reached the comparison: the wrapper's pins of the swapped pair are
            # paired crosswise, which the kit's strict port mode reports as a mismatch
            a, b = (p.upper() for p in D.swapped_ports(cell))
            assert {(a, b), (b, a)} <= pairs, pairs


@pytest.mark.parametrize("param,rel,match", BAND, ids=[_band_id(p, r) for p, r, _ in BAND])
def test_lvs_tolerance_band(runs, param, rel, match):
    fut, gds, what = runs[_band_key(param, rel)]
    r = fut.result()
    print(what, "\n", format_result(r))
    assert gds == cell_gds(BAND_CELL)
    assert r.match == match, f"{what}: {format_result(r)}"


def test_grid_step_is_past_the_band():
    """One grid step is past the tolerance for every first device (and no drawable change of a
    W or L lies inside it), so w_past_grid is a fair mismatch case."""
    g = D.grid_um()
    assert g == pytest.approx(0.005)
    for cell in CELLS:
        dev = D.read_line(D.first_mos(cell))
        assert dev.nf * g / dev.w > 100 * D.OUTSIDE_REL, (cell, dev)


def test_wrappers_add_only_labels(runs):
    """Each wrapper cell holds one instance of the unchanged cell at the origin and text labels
    only: a copy of each of the cell's labels, nothing drawn."""
    import klayout.db as kdb
    for cell in CELLS:
        gds = runs[(cell, "wrap")][1]
        ly, ref = kdb.Layout(), kdb.Layout()
        ly.read(str(gds))
        ref.read(str(cell_gds(cell)))
        top = ly.cell(f"wrap_{cell}")
        insts = list(top.each_inst())
        assert len(insts) == 1 and insts[0].cell.name == cell, cell
        assert insts[0].trans == kdb.Trans() and not insts[0].is_regular_array(), cell
        shapes = [(ly.get_info(li).to_s(), s) for li in ly.layer_indexes()
                  for s in top.shapes(li).each()]
        assert shapes and all(s.is_text() for _, s in shapes), cell
        labels = sorted((li, s.text.string, s.text.trans.disp.x, s.text.trans.disp.y)
                        for li, s in shapes)
        want = sorted((ref.get_info(li).to_s(), s.text.string, s.text.trans.disp.x,
                       s.text.trans.disp.y) for li in ref.layer_indexes()
                      for s in ref.cell(cell).shapes(li).each() if s.is_text())
        assert labels == want, cell
        assert kdb.LayoutDiff().compare(ref.cell(cell), ly.cell(cell), 0, 0), \
            f"{cell}: the cell under the wrapper differs from {cell_gds(cell).name}"


def test_wrappers_drc_clean(runs):
    """One kit DRC run on a GDS holding the wrapper of every cell (the files LVS compared)."""
    import klayout.db as kdb
    fut, gds, what = runs["drc"]
    ly = kdb.Layout()
    ly.read(str(gds))
    placed = sorted(i.cell.name for i in ly.cell("lvs_wrappers").each_inst())
    assert placed == sorted(f"wrap_{cell}" for cell in CELLS), placed
    r = fut.result()
    print(what, "\n", drc_text(r))
    assert r.clean, drc_text(r)
