"""One GDS holding every cell of the library (from build/gds/<cell>.gds), as a place-and-route
flow merges it into a block. Output path given on the command line (under build/)."""
import argparse
import sys

import klayout.db as db

from asdlib import BUILD


def merge(cells, out) -> None:
    ly = db.Layout()
    for c in cells:
        ly.read(str(BUILD / "gds" / f"{c}.gds"))
    names = sorted(c.name for c in ly.each_cell())
    if names != sorted(cells):
        raise RuntimeError(f"merged library holds {names}, expected {sorted(cells)}")
    ly.write(str(out))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    merge(a.cells, a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
