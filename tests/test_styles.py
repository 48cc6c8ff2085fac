"""docs/reports/styles.md (asdlib/views/styles_report.py, AND2, XOR2 and the full adder's carry
and sum): the committed report equals a fresh
render from this build's results; every number in it agrees with the source it came from, read
here independently (the functional results, the energy results, our and the kit's Liberty);
that check fails on a tampered result file; the generator refuses a failing or inconsistent
result; a style's cell missing from the Makefile's CELLS stops the generator unless it is listed
as not signed off, and then becomes a "not signed off" row with no ratio, named in the text."""
import functools
import json
import shutil
import subprocess

import pytest

from asdlib import BUILD, ROOT
from asdlib import template as T
from asdlib.char import libread
from asdlib.char.area import cell_area
from asdlib.corners import CI_CORNERS, CORNERS
from asdlib.kit import stdcell_ref
from asdlib.unmet_cells import NotBuiltError
from asdlib.views import styles_report as S
from conftest import makefile_cells

FUNC = BUILD / "char" / "func"


@pytest.fixture(scope="module")
def built():
    """The Makefile's CELLS, with every source of the report made through the Makefile (one
    make run)."""
    cells = makefile_cells()
    targets = [t for c in S.style_cells() if c in cells
               for t in (BUILD / "ok" / "func" / f"{c}.ok", S.ENERGY_DIR / f"{c}.json")]
    targets += [S.ENERGY_DIR / f"kit_{fn.lower()}.json" for fn in S.FUNCTIONS]
    targets += [BUILD / "lib" / f"{CORNERS[c].liberty_name}.lib" for c in CI_CORNERS]
    p = subprocess.run(["make", "-C", str(ROOT)] + [str(t.relative_to(ROOT)) for t in targets],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    missing = [t for t in targets if not t.exists()]
    if p.returncode or missing:
        pytest.fail(f"`make` did not produce {missing}:\n{p.stdout[-3000:]}{p.stderr[-3000:]}")
    return cells


def _rows(text: str) -> list[list[str]]:
    """Cells of the main table's rows (before the ratio section)."""
    main = text.split("## Against")[0]
    return [[x.strip() for x in l.strip("|").split("|")] for l in main.splitlines()
            if any(l.startswith(f"| {fn} |") for fn in S.FUNCTIONS)]


@functools.cache
def _read_lib(path):
    return libread.read(path)


def _cell_attrs(path, cell):
    return _read_lib(path).find("cell", cell)[0]


def check(text: str, built: list[str], func_dir=FUNC, energy_dir=S.ENERGY_DIR) -> list[str]:
    """Every number of the report's table against its source; the mismatches found."""
    bad, seen = [], set()
    n = len(CI_CORNERS)
    for r in _rows(text):
        fn, style, cell, sites = r[:4]
        rf, leak, cap, en = r[4:4 + n], r[5 + n:5 + 2 * n], r[5 + 2 * n], r[6 + 2 * n:6 + 3 * n]
        seen.add((fn, style))
        if style == "kit pair":
            kits = cell.split(" + ")
            src = json.loads((energy_dir / f"kit_{fn.lower()}.json").read_text())
            tt = _read_lib(stdcell_ref() / "lib" / CORNERS["tt"].kit_liberty)
            want = sum(round(float(tt.find("cell", k)[0].attrs["area"]) / (T.SITE_W * T.ROW_H)) for k in kits)
            if int(sites) != want:
                bad.append(f"{cell} sites {sites} != {want}")
            for i, c in enumerate(CI_CORNERS):
                lib = _read_lib(stdcell_ref() / "lib" / CORNERS[c].kit_liberty)
                lk = sum(float(lib.find("cell", k)[0].attrs["cell_leakage_power"]) for k in kits)
                if leak[i] != f"{lk:.1f}":
                    bad.append(f"{cell} {c} leakage {leak[i]} != {lk:.1f}")
                if en[i] != f"{src[c]:.2f}":
                    bad.append(f"{cell} {c} energy {en[i]} != {src[c]:.2f}")
            continue
        if sites == S.NO_CELL_ROW:
            if style in S.FUNCTIONS[fn]["cells"] or cell != "-":
                bad.append(f"{fn} {style}: reported as no cell, yet {S.FUNCTIONS[fn]['cells'].get(style)}")
            continue
        if sites == S.NOT_SIGNED_OFF_ROW:
            if cell in built:
                bad.append(f"{cell} is in CELLS but reported not signed off")
            continue
        func = json.loads((func_dir / f"{cell}.json").read_text())
        src = json.loads((energy_dir / f"{cell}.json").read_text())
        if int(sites) != cell_area(cell)[0]:
            bad.append(f"{cell} sites {sites} != {cell_area(cell)[0]}")
        for i, c in enumerate(CI_CORNERS):
            want = f"{func[c]['worst_rise'] * 1e9:.4f} / {func[c]['worst_fall'] * 1e9:.4f}"
            if rf[i] != want:
                bad.append(f"{cell} {c} rise / fall {rf[i]} != {want}")
            g = _cell_attrs(BUILD / "lib" / f"{CORNERS[c].liberty_name}.lib", cell)
            if leak[i] != f"{float(g.attrs['cell_leakage_power']):.1f}":
                bad.append(f"{cell} {c} leakage {leak[i]}")
            if en[i] != f"{src[c]:.2f}":
                bad.append(f"{cell} {c} energy {en[i]} != {src[c]:.2f}")
        g = _cell_attrs(BUILD / "lib" / f"{CORNERS[CI_CORNERS[0]].liberty_name}.lib", cell)
        caps = {p.args[0]: float(p.attrs["capacitance"]) * 1e3 for p in g.find("pin")
                if p.attrs.get("direction") == "input"}
        want = f"{max(v for p, v in caps.items() if p != 'CLK'):.2f}" + (
            f" ({caps['CLK']:.2f})" if "CLK" in caps else "")
        if cap != want:
            bad.append(f"{cell} input cap {cap} != {want}")
    want_rows = {(fn, s) for fn in S.FUNCTIONS for s in (*S.STYLES, "kit pair")}
    if seen != want_rows:
        bad.append(f"rows {sorted(want_rows ^ seen)} missing or extra")
    return bad


def test_committed_report_equals_fresh(built):
    fresh = S.render(S.table(built))
    assert fresh == S.OUT.read_text(), "docs/reports/styles.md differs from a fresh render: `make reports`"


def test_numbers_match_their_sources(built):
    assert check(S.OUT.read_text(), built) == []


@pytest.mark.parametrize("damage", ["func", "energy"])
def test_check_catches_a_tampered_result(built, tmp_path, damage):
    func, energy = tmp_path / "func", tmp_path / "energy"
    shutil.copytree(FUNC, func)
    shutil.copytree(S.ENERGY_DIR, energy)
    if damage == "func":
        f = func / "asdc_and2_1.json"
        d = json.loads(f.read_text())
        d["tt"]["worst_rise"] *= 1.05
        want = "asdc_and2_1 tt rise / fall"
    else:
        f = energy / "dcvs_and2_1.json"
        d = json.loads(f.read_text())
        d["ss"] += 0.5
        want = "dcvs_and2_1 ss energy"
    f.write_text(json.dumps(d))
    bad = check(S.OUT.read_text(), built, func, energy)
    assert len(bad) == 1 and bad[0].startswith(want), bad


def _damaged_func(tmp_path, change):
    func = tmp_path / "func"
    shutil.copytree(FUNC, func)
    f = func / "asdc_and2_1.json"
    d = json.loads(f.read_text())
    change(d["ss"])
    f.write_text(json.dumps(d))
    return func


@pytest.mark.parametrize("change,why", [
    (lambda d: d.update(ok=False, errors=["Y_T did not rise"]),
     r"asdc_and2_1: functional check fails at ss: \['Y_T did not rise'\]"),
    (lambda d: d.update(worst_rise=d["worst_fall"] * 1.1),        # rise above fall, yet "PASS"
     r"asdc_and2_1: worst rise .* not below worst fall .* at ss, yet marked PASS"),
    (lambda d: d.pop("worst_rise"), r"asdc_and2_1.json: no worst_rise at ss"),
], ids=["failing", "rise-above-fall", "field-missing"])
def test_generator_refuses_a_damaged_result(built, tmp_path, change, why):
    func = _damaged_func(tmp_path, change)
    with pytest.raises(S.SourceError, match=why):
        S.table(built, func_dir=func)


def test_generator_refuses_a_bad_energy(built, tmp_path):
    energy = tmp_path / "energy"
    shutil.copytree(S.ENERGY_DIR, energy)
    (energy / "kit_xor2.json").write_text(json.dumps({"tt": -1.0, "ss": 20.0}))
    with pytest.raises(S.SourceError, match=r"kit_xor2.json: energy at tt is -1.0, not a positive number"):
        S.table(built, energy_dir=energy)


def test_cell_missing_from_CELLS_stops_the_report(built):
    fewer = [c for c in built if c != "dcvs_and2_1"]
    with pytest.raises(NotBuiltError, match=r"styles report \(AND2\) needs dcvs_and2_1: not built"):
        S.table(fewer)


def test_cells_not_signed_off_are_named_rows(built):
    fewer = [c for c in built if c != "dcvs_and2_1"]
    text = S.render(S.table(fewer, not_signed_off=("dcvs_and2_1",)))
    assert f"| AND2 | DCVS-domino | dcvs_and2_1 | {S.NOT_SIGNED_OFF_ROW} |" in text
    ratios = text.split("## Against")[1]
    assert f"| AND2 | ASDDL | {S.NOT_SIGNED_OFF_ROW}: dcvs_and2_1 |" in ratios
    assert f"| AND2 | ASD-CMOS | {S.NOT_SIGNED_OFF_ROW}: dcvs_and2_1 |" in ratios
    assert ("No ratio for ASD-CMOS AND2 (dcvs_and2_1 not signed off); ASDDL AND2 (dcvs_and2_1 "
            "not signed off): listed in docs/unmet.md.") in ratios
    assert check(text, fewer) == []
    # the committed report: a style's cell is a "not signed off" row exactly when it is not built
    for c in S.style_cells():
        assert (f"| {c} | {S.NOT_SIGNED_OFF_ROW} |" in S.OUT.read_text()) == (c not in built)
    assert ("No ratio for" in S.OUT.read_text()) == any(c not in built for c in S.style_cells())
