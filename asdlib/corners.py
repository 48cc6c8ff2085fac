"""Process/voltage/temperature corners: the one place that names them.

Each corner gives the ngspice model section, supply, temperature and the kit-style
Liberty file suffix. CI signs off CI_CORNERS; `make corners` runs the rest.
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
        return f"whetra_asd_{self.lib_suffix}"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
}
CI_CORNERS = ("tt", "ss")
LIB_NAME = "whetra_asd"
