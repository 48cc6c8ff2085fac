"""docs/reports/corners.md: every cell at every corner of asdlib.corners (tt and ss as CI signs
them off, and the rest as `make corners` characterises them): the functional sign-off result
over every valid vector (evaluate from null, return to null, worst rise < worst fall) and the
Liberty worst rise / fall beside the kit cells giving both rails, read from the kit's Liberty
of the same corner. Made from build/char/func*/<cell>.json and build/lib/*.lib."""
import argparse
import sys

from asdlib import BUILD, ROOT
from asdlib.cells import CELLS
from asdlib.corners import CORNERS
from asdlib.views.datasheet import FUNC_DIR, LOAD, SLEW, summary

OUT = ROOT / "docs" / "reports" / "corners.md"
FUNC_CORNERS_DIR = BUILD / "char" / "func_corners"


def render(cells, corners) -> str:
    L = ["# Corners", "",
         "Extracted layout of every cell, simulated by ngspice at each corner of `asdlib/corners.py`. "
         "Functional: every valid vector from null and back, 10 fF load, 50 %-50 % delays; PASS means "
         "every rail evaluated and returned to null and the worst rise is shorter than the worst fall. "
         f"Liberty: worst arc at input slew {SLEW} ns, load {LOAD * 1000:g} fF; the kit pair is read "
         "from the kit's Liberty of the same corner (its slowest edge of any arc).", "",
         "| cell | corner | VDD V | T C | functional rise / fall ns | result | Liberty rise / fall ns | "
         "kit pair worst ns | rise / kit |",
         "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        s = summary(cell, corners, (FUNC_CORNERS_DIR, FUNC_DIR))
        for c in corners:
            d, cn = s["corners"][c], CORNERS[c]
            ok = "PASS" if d["func_ok"] else "FAIL"
            L.append(f"| {cell} | {c} ({cn.lib_suffix}) | {cn.vdd:.2f} | {cn.temp:g} | "
                     f"{d['func_worst_rise'] * 1e9:.4f} / {d['func_worst_fall'] * 1e9:.4f} | {ok} | "
                     f"{d['rise']:.4f} / {d['fall']:.4f} | {d['kit_worst']:.4f} | "
                     f"{d['rise'] / d['kit_worst']:.2f} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", choices=sorted(CELLS))
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    text = render(a.cells, list(CORNERS))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(text)
    return 0 if "| FAIL |" not in text else 1


if __name__ == "__main__":
    sys.exit(main())
