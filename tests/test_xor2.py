"""The XOR2 (asdc_xor2_1) layout and the planned-strip pieces it brought: the Metal2 bridge
that carries A_T under the NMOS row (LVS matches: the result `make lvs` kept, read, not run
again; with the bridge's vias on one gate contact removed, A_T splits and LVS must fail), and
the shapes of Bridge, the narrow Strap and the flat GatePad, and the narrow Jumper asdd_xor2_1
brought, each against the default piece it varies."""
from types import SimpleNamespace

import klayout.db as db
import pytest

from asdlib import template as T
from asdlib.layout import planned_strip as ps, plan_of
from asdlib.signoff import damage
from asdlib.signoff.lvs import format_result, run_lvs
from asdlib.sizing import load as load_sizing
from cases.physical_damage import DAMAGED, build_real_cell
from conftest import WORK_ROOT, lvs_signed_off

CELL = "asdc_xor2_1"
WORK = WORK_ROOT / "test_xor2"     # the LVS runs' folders (not make's build/lvs/<cell>)
PLAN = plan_of(CELL)


def _geometry(wiring):
    """The XOR2 strip with only `wiring`, laid at the left edge: (nets, m2, via1, x of gates
    and columns)."""
    plan = SimpleNamespace(STRIP=PLAN.STRIP, WIRING=wiring)
    width = PLAN.WIDTH_SITES * T.SITE_W
    x0 = T.EDGE_ACTIV_MIN
    g = ps.geometry(CELL, plan, load_sizing(CELL), width, x0)
    cols, gates, _ = ps.positions(PLAN.STRIP, x0)
    return g[4], g[7], g[8], gates, cols


def _um(region):
    b = region.bbox()
    return round(b.width() * T.DBU_UM, 3), round(b.height() * T.DBU_UM, 3)


def test_xor2_lvs_matches_and_fails_with_its_bridge_cut():
    cell = build_real_cell(CELL)
    r = lvs_signed_off(CELL, cell.gds, cell.cdl)       # `make lvs`'s run, read
    assert r.match, format_result(r)
    out = DAMAGED / "lvs" / f"{CELL}_bridgecut.gds"
    what = damage.remove_node_vias(cell.gds, out, "A_T", top=CELL)
    r = run_lvs(out, cell.cdl, cell.name, run_dir=WORK / f"damaged_{out.stem}")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)


def test_bridge_joins_its_two_ends_in_metal2_only():
    w = [ps.GatePad("A_T", 1, 1.62), ps.GatePad("A_T", 8, 1.62),
         ps.Bridge("A_T", ("g", 1), ("g", 8), 1.62, 0.65)]
    nets, m2, via1, gates, _ = _geometry(w)
    vias = [db.Region(p) for p in via1.merged().each()]
    assert len(vias) == 2
    xs = sorted(round(v.bbox().center().x * T.DBU_UM, 3) for v in vias)
    assert xs == pytest.approx([gates[1], gates[8]], abs=1e-3)
    m2p = list(m2.merged().each())
    assert len(m2p) == 1 and all(not db.Region(m2p[0]).interacting(v).is_empty() for v in vias)
    assert m2.bbox().bottom * T.DBU_UM == pytest.approx(0.65 - ps.M2_W / 2, abs=1e-3)
    # in Metal1 the two gate contacts stay apart: only the bridge joins them
    assert len(list(nets["A_T"].merged().each())) == 2
    # without the bridge: no Metal2, no Via1
    _, m2n, via1n, _, _ = _geometry(w[:2])
    assert m2n.is_empty() and via1n.is_empty()


@pytest.mark.parametrize("narrow, size", [(False, (2 * ps.JUMPER_M1_HALF, 2 * ps.VIA1_M1[1])),
                                          (True, (2 * ps.VIA1_M1[1], 2 * ps.VIA1_M1[0]))])
def test_strap_landing_shape(narrow, size):
    nets, m2, via1, _, cols = _geometry([ps.Strap("P1", 4, 6, 3.20, narrow=narrow)])
    probe = db.Region(db.Box(T.dbu(cols[6] - 0.01), T.dbu(3.19), T.dbu(cols[6] + 0.01), T.dbu(3.21)))
    landing = db.Region([p for p in nets["P1"].merged().each() if not db.Region(p).interacting(probe).is_empty()])
    # the landing merged with the contact stub: its width is the landing's, its height at
    # least the landing's
    w, h = _um(landing)
    assert w == pytest.approx(size[0], abs=1e-3)
    assert h >= size[1] - 1e-3


@pytest.mark.parametrize("flat, size", [(False, (T.CONT, T.CONT + 2 * T.M1_CONT_ENDCAP)),
                                        (True, (T.CONT + 2 * T.M1_CONT_ENDCAP, T.CONT))])
def test_gatepad_metal1_orientation(flat, size):
    nets, _, _, _, _ = _geometry([ps.GatePad("B_F", 2, 1.67, flat=flat)])
    assert _um(nets["B_F"]) == pytest.approx(size, abs=1e-3)


@pytest.mark.parametrize("narrow, size", [(False, (2 * ps.JUMPER_M1_HALF, 2 * ps.VIA1_M1[1])),
                                          (True, (2 * ps.VIA1_M1[1], 2 * ps.VIA1_M1[0]))])
def test_jumper_landing_shape(narrow, size):
    """A jumper's lower Via1 landing (on a column with no NMOS contact, so the landing stands
    alone): 0.40 x 0.21 by default, upright 0.21 x 0.29 when narrow (asdd_xor2_1's two jumpers
    one break apart)."""
    nets, m2, via1, _, cols = _geometry([ps.Jumper("X_T", 5, 1.14, 2.74, narrow=narrow)])
    probe = db.Region(db.Box(T.dbu(cols[5] - 0.01), T.dbu(1.13), T.dbu(cols[5] + 0.01), T.dbu(1.15)))
    landing = db.Region([p for p in nets["X_T"].merged().each() if not db.Region(p).interacting(probe).is_empty()])
    assert _um(landing) == pytest.approx(size, abs=1e-3)
    assert len(list(via1.merged().each())) == 2 and len(list(m2.merged().each())) == 1
