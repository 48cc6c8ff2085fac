"""docs/unmet.md, the one list of the project's figures not yet met, made from its targets
(the constants below) and the built views: cell widths from the GDS, evaluation delays from
our Liberty (build/lib) and the functional sign-off results (build/char/func), the logic styles'
ratios to DCVS-domino (asdlib.views.styles_report), pin access from the LEF (build/lib), the
multipliers' STA figures from docs/reports/mult<N>.json (demo/mult4/report.py), the chain
bench's ratios from build/chain/tt.json (`make chain`, asdlib.chain), the characteriser on the
kit's own cells from build/calibrate/<corner>.json (`make calibrate`, asdlib.char.kitcal), the
Makefile's CELLS, and the CI run time .ci/run measures.

    python -m asdlib.unmet print                      # the committed list (reads only the file)
    python -m asdlib.unmet check                      # every target check against the list
    python -m asdlib.unmet write                      # regenerate the list from the checks
    python -m asdlib.unmet ci --ci-seconds N --cores C   # write the CI time measured on C cores

`check` fails where a figure is unmet and has no row, where a row's value differs from the
measured one beyond its check's precision, where a row's figure is met now, and on a row no
check produces.
"""
import argparse
import functools
import json
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib.spec import SPEC

# --- targets (spec.toml [targets]) ----------------------------------------------------------
_T = SPEC["targets"]
WIDTH_MAX = _T["width_max"]            # a cell's sites / the sites of the kit cells giving both rails
DELAY_MAX = _T["delay_max"]            # a cell's worst evaluation (rise) / the kit cells' worst edge
MULT_DELAY_MAX = _T["mult_delay_max"]  # a multiplier's evaluation delay / the kit-cell multiplier's
CHAIN_DELAY_MAX = _T["chain_delay_max"]  # per logic level of a chain, ours / the kit cell's
MULT_WIDTHS_REQUIRED = tuple(_T["mult_widths"])
# the kit's multipliers (typ 1.2 V, input -> output), where no kit twin is routed here
KIT_MULT_NS = {int(k): v for k, v in _T["kit_mult_ns"].items()}
# the source paper's ASD-CMOS 16x16 multiplier measured on its 0.13 um test chip at 1.2 V
PAPER_SILICON_NS = {int(k): v for k, v in _T["paper_silicon_ns"].items()}
# the source paper's 16-bit multiplier (0.18 um), as fractions of DCVS-domino's
PAPER_RATIOS = {style: dict(r) for style, r in _T["paper_ratios"].items()}
CI_MINUTES_MAX = _T["ci_minutes_max"]  # .ci/run on CI_CORES cores
CI_CORES = _T["ci_cores"]
# cells the library must have beyond its catalogue's entries (asdlib.cells.CELLS), each with why
# it is required: each is a "not signed off" row until it is built and in the Makefile's CELLS
REQUIRED_BEYOND_CATALOGUE = {
    c: "required: the ASDDL release has the same logic set as the ASD-CMOS one, whose buffer "
       "comes in two drives (asdc_buf_1, asdc_buf_2); not designed yet"
    for c in ("asdd_buf_1", "asdd_buf_2")}
BASELINE_STYLE = "dcvs"   # DCVS-domino: the comparison baseline, not library cells

# --- precision of each compared number (None: printed for context, not compared) -----------
RATIO_PRECISION = 0.01    # delay and energy ratios, absolute
STA_PRECISION_NS = 0.01   # a block's STA delay, ns

LIST = ROOT / "docs" / "unmet.md"
CI_TIMES = BUILD / "ci_times.txt"      # .ci/run's timing summary: a line "total <seconds>"
NOT_MEASURED = "not measured"
SIGNED_OFF_FIGURE = "signed off (in the Makefile's CELLS)"   # a cell not signed off: its row
COLUMNS = ("what", "figure", "target", "value measured now", "check")


@dataclass(frozen=True)
class Item:
    """One figure of one thing: met, or a row of the list. `tols` gives, for each number in
    `value` in order, the difference allowed against a row's (None: not compared); with no
    tols the value is compared as text. met None: not measured here, the list's row stands
    as recorded (the CI time outside CI)."""
    what: str
    figure: str
    target: str
    value: str
    met: bool | None
    check: str
    tols: tuple = ()

    @property
    def key(self) -> tuple[str, str]:
        return self.what, self.figure

    def row(self) -> tuple[str, ...]:
        return self.what, self.figure, self.target, self.value, self.check


def _ratio_text(a: float, b: float, unit: str, fmt: str) -> str:
    return f"{a:{fmt}} / {b:{fmt}} {unit} = {a / b:.3f}"


def _at_most(x, limit: float) -> bool:
    """x <= limit, exactly for integer ratios (Fraction), else as floats."""
    return x <= Fraction(str(limit)) if isinstance(x, Fraction) else x <= limit


# --- the Makefile -------------------------------------------------------------------------
def makefile_vars(*names: str) -> dict[str, str]:
    """The Makefile's values of `names`, one make run per process and set of names (the
    Makefile does not change while a process runs: a test session reads it once per worker)."""
    return dict(_makefile_vars(names))


@functools.cache
def _makefile_vars(names: tuple[str, ...]) -> tuple[tuple[str, str], ...]:
    rule = "print-vars: ; @" + " && ".join(f"echo '{n}=$({n})'" for n in names)
    p = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval", rule, "print-vars"],
                       capture_output=True, text=True, check=True, stdin=subprocess.DEVNULL)
    return tuple(tuple(line.split("=", 1)) for line in p.stdout.splitlines() if "=" in line)


def library_cells(cells) -> list[str]:
    """The cells the width and delay targets cover: all but the DCVS-domino baseline."""
    from asdlib.cells import CELLS
    return [c for c in cells if CELLS[c].style != BASELINE_STYLE]


def required_cells() -> set[str]:
    from asdlib.cells import CELLS
    return set(CELLS) | set(REQUIRED_BEYOND_CATALOGUE)


def not_signed_off(cells=None) -> set[str]:
    """The required cells (the catalogue's and REQUIRED_BEYOND_CATALOGUE) that are not in the
    Makefile's CELLS (the signed-off set); cells given: that set instead of the Makefile's."""
    cells = makefile_vars("CELLS")["CELLS"].split() if cells is None else cells
    return required_cells() - set(cells)


# --- target checks: each returns its Items -------------------------------------------------
def check_width(ctx) -> list[Item]:
    from asdlib.views.area_report import rows
    out = []
    for c, sites, kit, _ in rows(library_cells(ctx["cells"])):
        out.append(Item(c, "width (sites / the kit cells' giving both rails)",
                        f"<= {WIDTH_MAX:.2f}", _ratio_text(sites, kit, "sites", "d"),
                        _at_most(Fraction(sites, kit), WIDTH_MAX),
                        "asdlib.views.area_report.rows", (0, 0, 0.0005)))
    return out


def check_delay(ctx) -> list[Item]:
    from asdlib.views.datasheet import summary
    out = []
    for c in library_cells(ctx["cells"]):
        for corner, d in summary(c)["corners"].items():
            out.append(Item(c, f"evaluation delay {corner} (worst rise / the kit cells' worst edge)",
                            f"<= {DELAY_MAX:.2f}", _ratio_text(d["rise"], d["kit_worst"], "ns", ".4f"),
                            _at_most(d["rise"] / d["kit_worst"], DELAY_MAX),
                            "asdlib.views.datasheet.summary", (None, None, RATIO_PRECISION)))
    return out


def mult_json(width: int, reports: Path | None = None) -> Path:
    return (reports or ROOT / "docs" / "reports") / f"mult{width}.json"


SPICE_FIGURE = "ngspice on the extracted routed block (tt)"
# the same run at the slow corner: demo/mult4/spice.py runs tt only, so every multiplier's is a row
# until it runs there too (a report's "spice_ss", written as "spice_tt" is)
SPICE_SS_FIGURE = "ngspice on the extracted routed block (ss)"
SPICE_SS_MISSING = f"{NOT_MEASURED} (demo/mult4/spice.py runs tt only)"
SWEEP_FIGURE = "sizing sweep (a chosen point in docs/reports/sizing_sweep.md)"
SWEEP_REPORT = ROOT / "docs" / "reports" / "sizing_sweep.md"


def check_sweep(ctx) -> list[Item]:
    """Each cell the sizing sweep covers (asdlib.sweep.SWEEP_CELLS) that the library builds has
    its section in the committed sweep report (`make sweep`)."""
    from asdlib.sweep import SWEEP_CELLS
    text = Path(ctx.get("sweep_report", SWEEP_REPORT)).read_text()
    out = []
    for c in SWEEP_CELLS:
        if c in ctx["cells"]:
            swept = f"\n## {c}\n" in text
            out.append(Item(c, SWEEP_FIGURE, "swept", "swept" if swept else "not swept", swept,
                            "make sweep (asdlib.sweep)"))
    return out


def mult_what(w: int) -> str:
    return f"mult{w} ({w}x{w} multiplier)"


def _spice_item(what: str, figure: str, sp: dict | None, src: str, missing: str) -> Item:
    """A multiplier's ngspice run at one corner (a report's spice_<corner>), or `missing`."""
    return Item(what, figure, "run, every vector right",
                f"{sp['errors']} wrong vectors, evaluation {sp['evaluation_ns']:.4f} ns"
                if sp else missing, bool(sp) and sp["errors"] == 0, src,
                (0, STA_PRECISION_NS) if sp else ())


def check_mult(ctx) -> list[Item]:
    """Per required width: ours / the kit twin routed by the same flow (docs/reports/mult<N>.json),
    or, with no twin routed, / the kit's figure (KIT_MULT_NS); the paper's silicon figure where
    it has one; and the per-logic-level chain bench (check_chain)."""
    out = []
    built = [int(w) for w in ctx["make"]["MULT_WIDTHS"].split()]
    spiced = [int(w) for w in ctx["make"]["MULT_SPICE_WIDTHS"].split()]
    for w in MULT_WIDTHS_REQUIRED:
        f = mult_json(w, ctx.get("reports"))
        what, src = mult_what(w), f"demo/mult4/report.py -> docs/reports/{f.name}"
        report = json.loads(f.read_text()) if w in built and f.is_file() else None
        d = report["corners"]["tt"] if report else None
        if report is not None:                   # ngspice on the extracted routed block
            out.append(_spice_item(what, SPICE_FIGURE, report.get("spice_tt"), src,
                                   f"{NOT_MEASURED} (not in MULT_SPICE_WIDTHS: "
                                   f"{' '.join(map(str, spiced))})"))
            out.append(_spice_item(what, SPICE_SS_FIGURE, report.get("spice_ss"), src,
                                   SPICE_SS_MISSING))
        why = (f"{NOT_MEASURED} (no make mult{w}: MULT_WIDTHS is {' '.join(map(str, built))})"
               if w not in built else f"{NOT_MEASURED} (no {f.name}: make mult{w})")
        if d is not None:
            out.append(Item(what, "evaluation delay tt (STA), ours / the kit's",
                            f"<= {MULT_DELAY_MAX:.2f} x the kit-cell multiplier's by the same flow",
                            _ratio_text(d["evaluation_ns"], d["kit_ns"], "ns", ".3f"),
                            _at_most(d["evaluation_ns"] / d["kit_ns"], MULT_DELAY_MAX), src,
                            (None, None, RATIO_PRECISION)))
        else:
            out.append(Item(what, "evaluation delay tt (STA), ours / the kit's",
                            f"<= {MULT_DELAY_MAX:.2f} x the kit's {w}x{w} {KIT_MULT_NS[w]} ns = "
                            f"{MULT_DELAY_MAX * KIT_MULT_NS[w]:.3f} ns", why, False, src))
        if w in PAPER_SILICON_NS:
            out.append(Item(what, "evaluation delay tt (STA)",
                            f"<= {PAPER_SILICON_NS[w]} ns (the paper's 0.13 um silicon, 1.2 V)",
                            f"{d['evaluation_ns']:.3f} ns" if d else why,
                            d is not None and _at_most(d["evaluation_ns"], PAPER_SILICON_NS[w]),
                            src, (STA_PRECISION_NS,) if d else ()))
    return out + check_chain(ctx)


CHAIN_CHECK = "make chain (asdlib.chain) -> build/chain/tt.json"
CHAIN_CORNER = "tt"


def chain_figure(kit: str) -> str:
    return f"chain evaluation per logic level {CHAIN_CORNER}, ours / {kit}'s worst edge"


def check_chain(ctx) -> list[Item]:
    """Per chained cell of ours (asdlib.chain.chained_cells over the cells): our worst
    evaluation per stage of its 7-stage chain / the kit cell of the same function's worst edge
    in the same chain bench at tt (build/chain/tt.json, or ctx "chain_dir"). A results file
    missing or malformed, or a chained cell missing from it, is an error (ChainError)."""
    from asdlib.chain import CHAIN_DIR, chained_cells
    from asdlib.chain.report import read_corners
    data = read_corners(ctx["cells"], [CHAIN_CORNER], ctx.get("chain_dir", CHAIN_DIR))[CHAIN_CORNER]
    out = []
    for name, compare in chained_cells(ctx["cells"])[0].items():
        ours = data["chains"][name]["eval_worst_ps"]
        kit = data["chains"][compare]["worst_ps"]
        out.append(Item(name, chain_figure(compare), f"<= {CHAIN_DELAY_MAX:.2f}",
                        _ratio_text(ours, kit, "ps", ".1f"), _at_most(ours / kit, CHAIN_DELAY_MAX),
                        CHAIN_CHECK, (None, None, RATIO_PRECISION)))
    return out


def check_paper(ctx) -> list[Item]:
    """Per function and style: area, tt evaluation delay and tt energy per cycle as fractions
    of the DCVS-domino cell's (asdlib.views.styles_report), against the paper's ratios."""
    from asdlib.views import styles_report as S
    out = []
    for fn, rows in S.table(ctx["cells"]).items():
        if fn not in S.domino_functions():      # no domino cell of it: no ratio to the paper's
            continue
        for style, paper in PAPER_RATIOS.items():
            a, d, r = rows[style], rows[S.DOMINO], S.ratios(rows, style)
            what = f"{fn} {style} ({S.FUNCTIONS[fn]['cells'][style]})"
            # figure, the paper's key, the ratio's key, ours and the domino's, unit, format,
            # precision of each number printed
            figs = [("area / DCVS-domino's", "area", "area", lambda x: x["sites"], "sites", "d",
                     (0, 0, 0.0005)),
                    ("evaluation delay tt / DCVS-domino's", "delay", "rise_tt",
                     lambda x: x["corners"]["tt"]["rise"], "ns", ".4f", (None, None, RATIO_PRECISION)),
                    ("energy per cycle tt / DCVS-domino's", "power", "energy",
                     lambda x: x["corners"]["tt"]["energy"], "fJ", ".2f", (None, None, RATIO_PRECISION))]
            for figure, key, rkey, of, unit, fmt, tols in figs:
                target = f"<= {paper[key]:.2f} (the paper's {style} {key} ratio)"
                if r is None:
                    missing = [S.FUNCTIONS[fn]["cells"][s] for s in (style, S.DOMINO) if rows[s] is None]
                    out.append(Item(what, figure, target, f"{NOT_MEASURED} (not built: "
                                    f"{', '.join(missing)})", False, "asdlib.views.styles_report"))
                else:
                    out.append(Item(what, figure, target, _ratio_text(of(a), of(d), unit, fmt),
                                    _at_most(r[rkey], paper[key]), "asdlib.views.styles_report.ratios",
                                    tols))
    return out


ACCESS_ERROR = re.compile(r"^pin \S+: no Via1 access point on grid ")   # check_lef's access figure


class LefError(RuntimeError):
    """The LEF check found a fault that is not a pin-access count (SIZE, pins, Metal1), or could
    not run: never an unmet figure, an error."""


def check_pins(ctx) -> list[Item]:
    """Every signal pin's Via1 access points on each routing grid (the LEF check's count), for
    every cell of the library's LEF (ctx "lef", default build/lib, which tests/test_views_committed
    holds equal to lib/). Any other fault check_lef finds in any cell (SIZE against the
    prBoundary, a label without a LEF pin, a LEF pin off its label's Metal1, no MACRO) is a
    LefError naming the cells, not a row of the list."""
    from asdlib.char.area import GDS_DIR
    from asdlib.template import M1_TRACK_PITCHES, M2_TRACK_PITCHES
    from asdlib.views.lef import check_lef
    lef = Path(ctx.get("lef", BUILD / "lib" / "whetra_asd.lef"))
    gds_dir = Path(ctx.get("gds_dir", GDS_DIR))
    if not lef.is_file():
        raise LefError(f"no LEF at {lef}: the pin-access check cannot run")
    out, faults = [], []
    for c in ctx["cells"]:
        r = check_lef(lef, gds_dir / f"{c}.gds", c)
        faults += [f"{c}: {e}" for e in r.errors if not ACCESS_ERROR.match(e)]
        counts = [n for per_grid in r.access.values() for n in per_grid]
        blocked = []            # per grid: the pins with no access point on it
        for k, (m1, m2) in enumerate(zip(M1_TRACK_PITCHES, M2_TRACK_PITCHES)):
            pins = [p for p, n in sorted(r.access.items()) if n[k] == 0]
            if pins:
                blocked.append(f"{', '.join(pins)}: no Via1 access point on grid M1 {m1} / M2 {m2}")
        if not counts:
            faults.append(f"{c}: no signal pin with access counts in {lef.name}")
            continue
        value = "; ".join(blocked) or f"{min(counts)} (the fewest of any signal pin on either grid)"
        out.append(Item(c, "pin access on both routing grids",
                        ">= 1 Via1 access point per signal pin on each grid", value,
                        min(counts) >= 1, "asdlib.views.lef.check_lef"))
    if faults:
        raise LefError(f"LEF check of {lef.name} failed:\n  " + "\n  ".join(faults))
    return out


def ci_seconds_measured(given: int | None = None, times: Path = CI_TIMES) -> int | None:
    """The CI run's total wall seconds: given, else the "total" line of .ci/run's timing file
    when its "jobs" line is CI_CORES (a run on other cores does not measure this figure)."""
    if given is not None:
        return given
    if times.is_file():
        text = times.read_text()
        m = re.search(r"^\s*total\s+(\d+)\s*$", text, re.M)
        j = re.search(r"^jobs\s+(\d+)\s*$", text, re.M)
        if m and j and int(j.group(1)) == CI_CORES:
            return int(m.group(1))
    return None


CI_WHAT = ".ci/run"
CI_FIGURE = f"wall time on {CI_CORES} cores"
CI_CHECK = ".ci/run -> python -m asdlib.unmet ci --ci-seconds N --cores C"


def ci_item(seconds: int | None) -> Item:
    """The CI wall time as measured (None: not measured here). Never judged (met None): the
    time depends on the host as well as on the library, so it is printed and written to its row
    (`python -m asdlib.unmet ci`), and no check passes or fails on it."""
    item = dict(what=CI_WHAT, figure=CI_FIGURE, target=f"<= {CI_MINUTES_MAX} min", check=CI_CHECK,
                met=None)
    if seconds is None:
        return Item(**item, value=f"{NOT_MEASURED} here (measured by .ci/run)")
    return Item(**item, value=f"{seconds / 60:.0f} min ({seconds} s, the last .ci/run)")


def check_ci(ctx) -> list[Item]:
    return [ci_item(ci_seconds_measured(ctx.get("ci_seconds"), ctx.get("ci_times", CI_TIMES)))]


def ci_row(seconds: int, cores: int, path: Path = LIST) -> str:
    """Write the CI time measured on `cores` cores into the list at path: its row holds the
    time when it is over the target and is removed when it is within it; every other row is
    kept as it is. A run on other than CI_CORES cores does not measure the row's figure: the
    list is left as it is. Returns what was done (a line to print)."""
    if cores != CI_CORES:
        return (f"CI wall time {seconds / 60:.0f} min ({seconds} s) on {cores} cores: not the "
                f"figure ({CI_FIGURE}); the list is left as it is")
    head, rows = read_list(path)
    rows = [r for r in rows if r[:2] != (CI_WHAT, CI_FIGURE)]
    i = ci_item(seconds)
    over = seconds > CI_MINUTES_MAX * 60
    if over:
        rows.append(i.row())
    Path(path).write_text(render([Item(*r[:4], None, r[4]) for r in rows]))
    return (f"CI wall time {i.value}: {'over' if over else 'within'} the target {i.target}; "
            f"{'row written' if over else 'no row'} (not a pass/fail condition)")


def check_corners(ctx) -> list[Item]:
    """Each corner of spec.toml that CI does not re-characterise (not in [corners] ci): its
    committed Liberty is checked by CI (STA-clean, stated voltage and temperature:
    asdlib.signoff.spec_check) but not re-made and compared; `make corners` re-makes it."""
    from asdlib.corners import CI_CORNERS, CORNERS, EXTRA_CORNERS
    return [Item(f"corner {c} ({CORNERS[c].liberty_name}.lib)",
                 "re-characterised and compared with the committed Liberty in CI",
                 "every corner re-characterised by .ci/run",
                 f"not re-made in CI (only {' '.join(CI_CORNERS)} are): CI reads the committed "
                 "file (STA-clean, its voltage and temperature); make corners re-makes it",
                 False, "asdlib.unmet.check_corners")
            for c in EXTRA_CORNERS]


def check_cells(ctx) -> list[Item]:
    from asdlib.cells import CELLS
    from asdlib import sizing
    out = []
    for c in sorted(not_signed_off(ctx["cells"])):
        d = ROOT / "cells" / c
        have = [n for n, ok in (("schematic", (d / f"{c}.sch").is_file()),
                                ("CDL", (d / f"{c}.cdl").is_file()),
                                ("sizing", _sized(sizing, c)),
                                ("layout plan", (d / "layout.py").is_file())) if ok]
        lacks = [n for n in ("schematic", "CDL", "sizing", "layout plan") if n not in have]
        value = "; ".join(x for x in (f"not in asdlib/cells.py ({REQUIRED_BEYOND_CATALOGUE[c]})"
                                      if c not in CELLS else "",
                                      ", ".join(have),
                                      "no " + ", no ".join(lacks) if lacks else
                                      "not in the Makefile's CELLS") if x)
        out.append(Item(c, SIGNED_OFF_FIGURE, "signed off", value, False,
                        "asdlib.unmet.not_signed_off"))
    return out


def _sized(sizing, cell: str) -> bool:
    try:
        sizing.load(cell)
        return True
    except sizing.SizingError:
        return False


CALIBRATION_CHECK = "make calibrate (asdlib.char.kitcal) -> build/calibrate/<corner>.json"
CALIBRATION_PRECISION = 0.001   # a median or a mean deviation of the calibration, absolute


def check_calibration(ctx) -> list[Item]:
    """The characteriser on the kit's own cells (asdlib.char.kitcal): per corner of spec.toml
    [calibration] and per table kind, the median of ours / the kit's Liberty (|median - 1| at
    most calibration_median_max) and the mean deviation (at most calibration_mean_dev_max),
    from build/calibrate/<corner>.json (or ctx "calibration_dir"). A results file missing or
    malformed is an error."""
    from asdlib.char import kitcal as KC
    root = Path(ctx.get("calibration_dir", KC.CAL_DIR))
    out = []
    for corner in KC.CAL_CORNERS:
        path = root / f"{corner}.json"
        try:
            res = json.loads(path.read_text())
        except (OSError, ValueError) as e:
            raise KC.CalError(f"{path}: {e} (make calibrate)") from None
        if res.get("corner") != corner:
            raise KC.CalError(f"{path}: the results of corner {res.get('corner')!r}")
        for t, s, median_ok, mean_ok in KC.verdicts(res):
            what = f"kit cells {corner} {t}"
            out.append(Item(what, "our bench / the kit's Liberty: median",
                            f"within 1 +- {KC.MEDIAN_MAX:g}", f"{s['median']:.4f}",
                            median_ok, CALIBRATION_CHECK, (CALIBRATION_PRECISION,)))
            out.append(Item(what, "our bench / the kit's Liberty: mean deviation from 1",
                            f"<= {KC.MEAN_DEV_MAX:g}", f"{s['mean_dev']:.4f}",
                            mean_ok, CALIBRATION_CHECK,
                            (CALIBRATION_PRECISION,)))
    return out


# in the list's row order; the CI time last, where `ci` (ci_row) appends its row
CHECKS = {"width": check_width, "delay": check_delay, "multipliers": check_mult,
          "paper": check_paper, "pins": check_pins, "cells": check_cells, "sweep": check_sweep,
          "corners": check_corners, "calibration": check_calibration, "ci": check_ci}


def measure(cells=None, ci_seconds: int | None = None, checks=None, **ctx) -> list[Item]:
    """Every target check's items (cells: the Makefile's CELLS unless given)."""
    make = makefile_vars("CELLS", "MULT_WIDTHS", "MULT_SPICE_WIDTHS")
    ctx.update(cells=list(cells) if cells is not None else make["CELLS"].split(),
               make=make, ci_seconds=ci_seconds)
    items = []
    for name in checks or CHECKS:
        items += CHECKS[name](ctx)
    keys = [i.key for i in items]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise ValueError(f"two items of the same what and figure: {sorted(dup)}")
    return items


# --- the list file ------------------------------------------------------------------------
HEADER = [
    "# Figures not yet met",
    "",
    "One row per figure of the project's targets not met yet, with the value measured now. No "
    "release is cut while this list holds a row. Generated by `python -m asdlib.unmet write` "
    "from the targets in `spec.toml` ([targets]), measured by `asdlib/unmet.py` on the built views; `python -m asdlib.unmet check` "
    "(`make unmet-check`, tests/test_unmet.py) fails where an unmet figure has no row, where a "
    "row's value differs from the measured one beyond its check's precision, where a row's "
    "figure is met now, and on a row no check produces. `make unmet` prints it.",
    "",
    "Scope: the DCVS-domino cells (dcvs_*) are the comparison baseline the paper measures "
    "ASDDL and ASD-CMOS against, not library cells: the width and evaluation-delay targets "
    "cover every other cell of the Makefile's CELLS; pin access covers every cell. The CI "
    "wall time is printed and written here as measured (`python -m asdlib.unmet ci "
    "--ci-seconds N --cores C`, which .ci/run calls: a row while it is over the target, none "
    "within it; a run on other than the figure's cores leaves the row as it is); it depends "
    "on the host, so no check passes or fails on it.",
    "",
]


def render(items) -> str:
    L = HEADER + ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for i in items:
        cells = i.row()
        if any("|" in x for x in cells):
            raise ValueError(f"'|' in a row of the list: {cells}")
        L.append("| " + " | ".join(cells) + " |")
    return "\n".join(L) + "\n"


def read_list(path: Path = LIST) -> tuple[list[str], list[tuple[str, ...]]]:
    """(the text before the table, the table's rows)."""
    head, rows, seen = [], [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith("|"):
            seen = True
            cells = tuple(x.strip() for x in line.strip().strip("|").split("|"))
            if cells != COLUMNS and not set("".join(cells)) <= set("-: "):
                rows.append(cells)
        elif not seen:
            head.append(line)
    return head, rows


def listed(figure: str, path: Path = LIST) -> set[str]:
    """The `what` of every row of the list whose figure is `figure` (the generators read which
    cells or blocks the list names as not signed off, not swept, not run)."""
    return {r[0] for r in read_list(path)[1] if len(r) > 1 and r[1] == figure}


NUM = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?![\w.])")


def same_value(listed: str, item: Item) -> bool:
    """A row's value against the measured one: as text, or (item.tols) the same words with
    each number within its precision."""
    if not item.tols:
        return listed == item.value
    a, b = NUM.findall(listed), NUM.findall(item.value)
    if NUM.sub("#", listed) != NUM.sub("#", item.value) or not len(a) == len(b) == len(item.tols):
        return False
    return all(t is None or abs(float(x) - float(y)) <= t + 1e-9
               for x, y, t in zip(a, b, item.tols))


def compare(items, path: Path = LIST) -> list[str]:
    """What differs between the measured items and the list at path (empty: they agree)."""
    head, rows = read_list(path)
    errs, by_key = [], {}
    if head != HEADER:
        errs.append("the text above the table differs from what `write` puts there")
    for r in rows:
        if len(r) != len(COLUMNS):
            errs.append(f"row of {len(r)} columns, not {len(COLUMNS)}: {' | '.join(r)}")
            continue
        if r[:2] in by_key:
            errs.append(f"{r[0]}, {r[1]}: listed twice")
        by_key[r[:2]] = r
    for i in items:
        r = by_key.pop(i.key, None)
        name = f"{i.what}, {i.figure}"
        if i.met is None:             # not judged (the CI time): its row, if any, stands
            continue
        if i.met:
            if r is not None:
                errs.append(f"{name}: met now ({i.value}, target {i.target}) but listed: remove the row")
            continue
        if r is None:
            errs.append(f"{name}: unmet ({i.value}, target {i.target}) and not listed")
            continue
        if r[2] != i.target:
            errs.append(f"{name}: listed target {r[2]!r}, the check's {i.target!r}")
        if not same_value(r[3], i):
            errs.append(f"{name}: listed value {r[3]!r}, measured {i.value!r}")
        if r[4] != i.check:
            errs.append(f"{name}: listed check {r[4]!r}, the check's {i.check!r}")
    errs += [f"{k[0]}, {k[1]}: a row no check produces" for k in by_key]
    return errs


def rows_to_write(items, path: Path = LIST) -> list[Item]:
    """The items the list holds: every unmet one; one not measured here keeps the list's row
    (or, with no list yet, is written as not measured)."""
    old = {}
    if Path(path).is_file():
        old = {r[:2]: r for r in read_list(path)[1] if len(r) == len(COLUMNS)}
    out = []
    for i in items:
        if i.met is None:
            r = old.get(i.key)
            if r is not None:
                out.append(Item(*r[:4], None, r[4]))
            elif not Path(path).is_file():
                out.append(i)
        elif not i.met:
            out.append(i)
    return out


def print_list(path: Path = LIST) -> str:
    """The list as a plain table, columns aligned (reads only the file)."""
    head, rows = read_list(path)
    width = [max(len(x) for x in col) for col in zip(COLUMNS, *rows)]
    fmt = lambda r: "  ".join(x.ljust(w) for x, w in zip(r, width)).rstrip()   # noqa: E731
    text = [textwrap.fill(line.lstrip("# "), 100) for line in head]
    text += [fmt(COLUMNS), fmt(["-" * w for w in width])] + [fmt(r) for r in rows]
    text.append(f"({len(rows)} rows)")
    return "\n".join(text)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("action", choices=("print", "check", "write", "ci"))
    ap.add_argument("--list", default=str(LIST), help="the list file (default docs/unmet.md)")
    ap.add_argument("--ci-seconds", type=int, help="the CI run's total wall seconds")
    ap.add_argument("--cores", type=int, help="the cores the CI run used (ci: required)")
    ap.add_argument("--cells", nargs="+", help="the cells (default: the Makefile's CELLS)")
    a = ap.parse_args(argv)
    path = Path(a.list)
    if a.action == "print":
        if not path.is_file():
            print(f"no list at {path}")
            return 1
        print(print_list(path))
        return 0
    if a.action == "ci":
        if a.ci_seconds is None or a.cores is None:
            ap.error("ci needs --ci-seconds N and --cores N")
        if a.cores < 1:
            ap.error(f"--cores {a.cores}: a run uses at least one core")
        print(ci_row(a.ci_seconds, a.cores, path))
        return 0
    items = measure(a.cells, a.ci_seconds)
    if a.action == "write":
        path.write_text(render(rows_to_write(items, path)))
        print(f"wrote {path}: {len(read_list(path)[1])} rows")
        return 0
    errs = compare(items, path)
    for e in errs:
        print(f"FAIL {e}")
    unmeasured = [i for i in items if i.met is None]
    for i in unmeasured:
        print(f"note: {i.what}, {i.figure}: {i.value}")
    n = len(read_list(path)[1])
    print(f"{'FAIL' if errs else 'ok'}: {len(items)} figures checked, {n} rows listed, "
          f"{len(errs)} differences")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
