"""The Makefile's values that Python defines, written once as a make include file.

The Makefile includes `build/vars.mk`, which this module writes from the Python that owns each
value: the corners beyond CI's and their kit-style Liberty suffixes (asdlib.corners), the kit
cells of the chain bench (asdlib.chain.KIT_CHAINS), the cells the styles report compares
(asdlib.views.styles_report.style_cells) and the calibration's kit cells and corners (spec.toml
[calibration]). make re-writes the file only when one of those sources changes, so a parse
of the Makefile starts no Python process (it started eleven, one per corner suffix and list,
before: `make` runs about 220 times in a test session).

    python3 -m asdlib.makevars --out build/vars.mk
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

# the modules whose values the file holds: the Makefile's rule for it depends on these
SOURCES = ("asdlib/makevars.py", "asdlib/corners.py", "asdlib/spec.py", "spec.toml",
           "asdlib/chain/__init__.py", "asdlib/views/styles_report.py")


def variables() -> dict[str, str]:
    """{make variable: value}: EXTRA_CORNERS, CORNER_SUFFIX_<corner> for every corner,
    KIT_CHAINS, STYLE_LIST, and the calibration's kit cells and corners (CAL_CELLS,
    CAL_CORNERS: spec.toml [calibration])."""
    from asdlib.chain import KIT_CHAINS
    from asdlib.corners import CORNERS, EXTRA_CORNERS
    from asdlib.spec import SPEC
    from asdlib.views.styles_report import style_cells
    out = {"EXTRA_CORNERS": " ".join(EXTRA_CORNERS)}
    out.update({f"CORNER_SUFFIX_{c}": CORNERS[c].lib_suffix for c in CORNERS})
    out["KIT_CHAINS"] = " ".join(KIT_CHAINS)
    out["STYLE_LIST"] = " ".join(style_cells())
    out["CAL_CELLS"] = " ".join(SPEC["calibration"]["kit_cells"])
    out["CAL_CORNERS"] = " ".join(SPEC["calibration"]["corners"])
    return out


def render(values: dict[str, str]) -> str:
    bad = [k for k, v in values.items() if not v.strip() or any(ch in v for ch in "$#\n\\")]
    if bad:
        raise ValueError(f"no value, or a character make would read as syntax, in: {', '.join(bad)}")
    head = "# written by `python3 -m asdlib.makevars` (build/vars.mk): do not edit\n"
    return head + "".join(f"{k} := {v}\n" for k, v in values.items())


def write(out: Path) -> None:
    """Write the file at once (a temporary file renamed over it): two make runs that remake it
    together never read half a file."""
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=out.name + ".", dir=out.parent)
    with os.fdopen(fd, "w") as f:
        f.write(render(variables()))
    os.replace(tmp, out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="the include file to write")
    a = ap.parse_args(argv)
    write(Path(a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
