"""Multi-finger devices and narrow fingers in the layout generators.

- A sizing row of nf fingers is placed on exactly nf gate columns (check_fingers): one short,
  one over, a device the table lacks, each stops the build naming the cell and the device.
- A finger's W is held to the template's band (device_range): 0.92 um passes, 0.925 fails
  (per finger: W 1.84 / nf 2 passes, 1.85 / 2 fails).
- A gate narrower than a contact column stands STEP_EXTRA further from a contacted column
  beside it (step_gap), at 0.295 um and not at 0.30.
- Laid end to end: asdc_and2_2's plan in 18 sites with its four network PMOS at 0.22 um (a
  stepped Activ beside each contacted column) is kit DRC clean and matches its schematic with
  the same sizes in kit LVS; the committed asdc_and2_2 itself (fingers of 2 and 3) is signed
  off by the build like every cell (tests/test_lvs.py, test_drc.py)."""
import os
import subprocess

import pytest

from asdlib import ROOT, TMP
from asdlib.sizing import Device, read_table
from asdlib.template import CONT_COL_ACTIV_MIN
from asdlib.layout.devices import check_fingers
from asdlib.layout.dualrail_static import N_W_MAX, device_range
from asdlib.layout.planned_strip import STEP_EXTRA, Col, Gate, positions, step_gap
from asdlib.signoff.drc import run_drc
from asdlib.signoff.lvs import run_lvs
from asdlib.kit import libs_tech

CELL = "asdc_and2_2"


def _sizing(**devs):
    return {n: Device(CELL, n, t, w, 0.13, nf) for n, (t, w, nf) in devs.items()}


@pytest.mark.parametrize("placed,ok", [(["M", "M", "M"], True), (["M", "M"], False),
                                       (["M", "M", "M", "M"], False)])
def test_fingers_placed_nf_times(placed, ok):
    sz = _sizing(M=("pmos", 2.7, 3))
    if ok:
        check_fingers(CELL, sz, placed)
        return
    with pytest.raises(ValueError) as e:
        check_fingers(CELL, sz, placed)
    assert f"{CELL}/M" in str(e.value) and "nf = 3" in str(e.value) and f"on {len(placed)} gate" in str(e.value)


def test_device_missing_from_layout_or_table():
    sz = _sizing(M=("nmos", 0.9, 1), K=("nmos", 0.4, 1))
    with pytest.raises(ValueError, match=f"{CELL}/K: nf = 1 .* placed on 0"):
        check_fingers(CELL, sz, ["M"])
    with pytest.raises(ValueError, match=f"{CELL}/Z: placed 1 time.*not in the sizing table"):
        check_fingers(CELL, sz, ["M", "K", "Z"])


@pytest.mark.parametrize("typ", ["nmos", "pmos"])
@pytest.mark.parametrize("w,nf,ok", [(0.92, 1, True), (0.925, 1, False), (1.84, 2, True), (1.85, 2, False),
                                     (2.76, 3, True), (2.775, 3, False)])
def test_finger_width_limit(typ, w, nf, ok):
    assert N_W_MAX == 0.92
    sz = _sizing(M=(typ, w, nf))
    if ok:
        y0, y1 = device_range(CELL, sz, "M")
        assert abs((y1 - y0) - w / nf) < 1e-9
        return
    with pytest.raises(ValueError, match="W per finger .* more fingers are needed"):
        device_range(CELL, sz, "M")


@pytest.mark.parametrize("w,extra", [(0.30, 0.0), (0.295, STEP_EXTRA), (0.15, STEP_EXTRA), (0.60, 0.0)])
def test_step_gap_at_the_contact_column_width(w, extra):
    assert CONT_COL_ACTIV_MIN == pytest.approx(0.30) and STEP_EXTRA == 0.11
    sz = _sizing(N=("nmos", 0.9, 1), P=("pmos", w, 1))
    g = Gate("A", "N", "P")
    assert step_gap(g, Col("X", "VDD"), sz) == extra                      # contacted in the PMOS row
    assert step_gap(g, Col("X", "P1", pc=None), sz) == 0.0                # not contacted there
    # one extra gap on each contacted side of the narrow gate, none without the table
    strip = [Col("VSS", "VDD"), g, Col("X", "X")]
    assert positions(strip, 0.0, sz)[2] == pytest.approx(positions(strip, 0.0)[2] + 2 * extra)


def test_committed_cell_has_fingers():
    """The committed table asks asdc_and2_2 for fingers of 2 (network NMOS) and 3 (output
    PMOS): the build lays, checks and characterises them (the cell is in the Makefile's CELLS)."""
    rows = {d.name: d for d in read_table(ROOT / "sizing" / "asdc.csv") if d.cell == CELL}
    assert {n: d.nf for n, d in rows.items() if d.nf > 1} == {
        "MNTA": 2, "MNTB": 2, "MNFA": 2, "MNFB": 2, "MPIT": 3, "MPIF": 3}
    assert CELL in (ROOT / "Makefile").read_text().split("CELLS   :=")[1].splitlines()[0].split()


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    """asdc_and2_2's plan in 18 sites, its network PMOS at 0.22 um: GDS and CDL."""
    d = tmp_path_factory.mktemp("narrow")
    plan = (ROOT / "cells" / CELL / "layout.py").read_text()
    head, rest = plan.split("WIDTH_SITES = ", 1)
    (d / "plan.py").write_text(head + "WIDTH_SITES = 18" + rest[rest.index(" "):])
    lines = (ROOT / "sizing" / "asdc.csv").read_text().splitlines()
    rows = [lines[0]] + [ln for ln in lines[1:] if ln.startswith(CELL + ",")]
    narrow_devs = ("MPTA", "MPTB", "MPFA", "MPFB")
    out = []
    for ln in rows:
        f = ln.split(",")
        if f[1] in narrow_devs:
            assert f[3] == "0.30"
            f[3] = "0.22"
        out.append(",".join(f))
    (d / "sizing.csv").write_text("\n".join(out) + "\n")
    cdl = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    for n in narrow_devs:
        line = next(ln for ln in cdl.splitlines() if ln.startswith(f"M{n} "))
        cdl = cdl.replace(line, line.replace("w=0.30u", "w=0.22u"))
    (d / "cell.cdl").write_text(cdl)
    env = dict(os.environ, WHETRA_SIZING=str(d / "sizing.csv"), TMPDIR=str(d),
               KLAYOUT_PATH=str(libs_tech() / "klayout"))
    gds = d / f"{CELL}.gds"
    r = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "asdlib" / "layout" / "run.py"), "-rd", f"cell={CELL}",
                        "-rd", f"out={gds}", "-rd", f"plan={d / 'plan.py'}"], cwd=ROOT, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert r.returncode == 0 and gds.is_file(), r.stdout + r.stderr
    return d, gds


def test_narrow_pmos_stepped_is_drc_and_lvs_clean(narrow):
    d, gds = narrow
    drc = run_drc(gds, top=CELL, name="test_fingers_narrow")
    assert drc.clean, drc
    lvs = run_lvs(gds, d / "cell.cdl", CELL, name="test_fingers_narrow")
    assert lvs.match, lvs
