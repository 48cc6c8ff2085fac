"""Process/voltage/temperature corners: the one place that names them.

Each corner gives the ngspice model section, supply, temperature and the kit-style
Liberty file suffix (the kit's own names). CI signs off CI_CORNERS; `make corners` runs the
rest (EXTRA_CORNERS).
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str        # short name used in build paths
    lib_section: str  # section of cornerMOSlv.lib
    vdd: float
    temp: float
    lib_suffix: str  # kit-style Liberty name part

    @property
    def liberty_name(self) -> str:
        return f"{LIB_NAME}_{self.lib_suffix}"

    @property
    def kit_liberty(self) -> str:
        """The kit's own Liberty file at this corner (same suffix)."""
        return f"sg13g2_stdcell_{self.lib_suffix}.lib"


LIB_NAME = "whetra_asd"
CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
    # the kit's 1.5 V nominal set
    "tt15": Corner("tt15", "mos_tt", 1.50, 25.0, "typ_1p50V_25C"),
    "ss15": Corner("ss15", "mos_ss", 1.35, 125.0, "slow_1p35V_125C"),
    "ff15": Corner("ff15", "mos_ff", 1.65, -40.0, "fast_1p65V_m40C"),
}
CI_CORNERS = ("tt", "ss")
EXTRA_CORNERS = tuple(c for c in CORNERS if c not in CI_CORNERS)     # `make corners`


if __name__ == "__main__":
    # for the Makefile: `python3 -m asdlib.corners suffix <corner>` or `... extra`
    import sys
    if sys.argv[1:2] == ["suffix"]:
        print(CORNERS[sys.argv[2]].lib_suffix)
    elif sys.argv[1:2] == ["extra"]:
        print(" ".join(EXTRA_CORNERS))
    else:
        sys.exit("usage: python3 -m asdlib.corners suffix <corner> | extra")
