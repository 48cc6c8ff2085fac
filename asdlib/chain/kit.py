"""The kit cells of the chain bench and of the calibration (asdlib.char.kitcal), extracted
from the kit's sg13g2_stdcell GDS by the same Magic extraction as ours
(asdlib.signoff.pex.extract: R and C, a cell's ports its Metal1 text labels) into
build/pex/kit/<cell>.spice. The extracted ports are checked against the kit's
own CDL: the same names, none missing and none more.

    python -m asdlib.chain.kit sg13g2_and2_1 [more kit cells]
"""
import re
import sys
from pathlib import Path

from asdlib.chain import KIT_CHAINS, KIT_PEX_DIR, ChainError
from asdlib.kit import stdcell_ref
from asdlib.signoff.pex import extract, subckt_ports
from asdlib.spec import SPEC


def kit_gds() -> Path:
    return stdcell_ref() / "gds" / "sg13g2_stdcell.gds"


def kit_cdl() -> Path:
    return stdcell_ref() / "cdl" / "sg13g2_stdcell.cdl"


def cdl_ports(cell: str, cdl: Path | None = None) -> list[str]:
    """The ports of `.SUBCKT cell` in the kit's CDL."""
    text = Path(cdl or kit_cdl()).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ChainError(f"the kit's CDL has no .SUBCKT {cell}")
    return m.group(1).split()


def extract_kit(cell: str, out_dir: Path = KIT_PEX_DIR) -> Path:
    """Extract a kit cell of the chain bench or the calibration; its ports checked against
    the kit's CDL."""
    if cell not in KIT_CHAINS and cell not in SPEC["calibration"]["kit_cells"]:
        raise ChainError(f"{cell}: not a kit chain of asdlib.chain (KIT_CHAINS) nor a kit cell "
                         "of the calibration (spec.toml [calibration])")
    path = extract(cell, kit_gds(), out_dir)
    got, want = sorted(subckt_ports(path.read_text(), cell)), sorted(cdl_ports(cell))
    if got != want:
        raise ChainError(f"{path}: ports {got}, the kit's CDL has {want}")
    return path


def main(argv=None) -> int:
    cells = sys.argv[1:] if argv is None else argv
    if not cells:
        sys.exit("usage: python -m asdlib.chain.kit <kit cell> [...]")
    for c in cells:
        print(f"{c}: {extract_kit(c)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
