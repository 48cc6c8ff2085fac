"""Where the IHP SG13G2 kit lies on this machine: everything under $PDK_ROOT/ihp-sg13g2,
found at run time (never copied into the repository)."""
import os
from pathlib import Path

from asdlib.template import PDK


def pdk_root() -> Path:
    """$PDK_ROOT (the machine's kit install)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / PDK


def libs_tech() -> Path:
    return kit_dir() / "libs.tech"


def stdcell_ref() -> Path:
    """libs.ref/sg13g2_stdcell: the kit's cell GDS, LEF, Liberty, CDL, Verilog."""
    return kit_dir() / "libs.ref" / "sg13g2_stdcell"
