"""The Whetra row template for IHP SG13G2: every number that fixes a cell's frame.

Made from the kit's own cell frame (see ../shared/KIT_FACTS.md and docs/template.md) and the
kit DRC rule values that the generators need. Every layout generator, view writer and check
imports its geometry from here; no other file defines a row, rail, well or track number.
All lengths are in micrometres; `dbu()` converts to the 1 nm database unit.
"""

DBU_UM = 0.001            # GDS database unit, um


def dbu(um: float) -> int:
    """um -> integer database units (1 nm), rounded to the nearest unit."""
    return int(round(um / DBU_UM))


# --- technology / kit names -------------------------------------------------------------
PDK = "ihp-sg13g2"
TECH_NAME = "sg13g2"
PCELL_LIB = "SG13_dev"
NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"
KIT_PREFIX = "sg13g2_"

# --- layers (GDS layer, datatype) ---------------------------------------------------------
L_ACTIV = (1, 0)
L_GATPOLY = (5, 0)
L_CONT = (6, 0)
L_NSD = (7, 0)
L_METAL1 = (8, 0)
L_METAL1_PIN = (8, 2)
L_METAL1_TEXT = (8, 25)
L_VIA1 = (19, 0)
L_METAL2 = (10, 0)
L_PSD = (14, 0)
L_NWELL = (31, 0)
L_BOUNDARY = (189, 4)
# layers the SG13_dev PCells draw that kit cells never carry: stripped from our cells
PCELL_EXTRA_LAYERS = [(8, 2), (5, 2), (63, 0), (51, 0), (40, 0), (31, 0), (14, 0)]

# --- row ------------------------------------------------------------------------------
SITE_NAME = "CoreSite"
SITE_W = 0.48             # CoreSite width
ROW_H = 3.78              # CoreSite height = cell height

# --- supply rails (Metal1, full cell width, centred on the row edges) ------------------
RAIL_W = 0.44
VSS_Y = (-0.22, 0.22)
VDD_Y = (ROW_H - 0.22, ROW_H + 0.22)

# --- well and substrate ties under the rails (as the kit draws them) -------------------
TIE_ACTIV_VSS_Y = (-0.15, 0.15)          # in pSD: substrate tie
TIE_ACTIV_VDD_Y = (ROW_H - 0.15, ROW_H + 0.15)   # in NWell: well tie
TIE_CONT = 0.16
TIE_CONT_X0 = 0.24        # first tie contact centre; then every SITE_W
TIE_PSD_Y = (-0.18, 0.18)
TIE_PSD_X_EXT = 0.07      # pSD beyond the cell edges

# --- wells and implants ----------------------------------------------------------------
NWELL_Y = (1.75, ROW_H + 0.39)           # 1.75 .. 4.17
NWELL_X_EXT = 0.24
PSD_PMOS_Y = (1.76, 3.60)
PSD_X_EXT = 0.07

# --- device bands: where NMOS / PMOS Activ may lie -------------------------------------
NMOS_Y_MIN = 0.48         # NMOS channel bottom: pSD.j, 0.30 from the substrate tie's pSD (0.18)
NMOS_Y_MAX = 1.44         # NWell 1.75 - NW spacing to n+Activ 0.31
PMOS_Y_MIN = 2.06         # inside NWell / pSD as the kit places it
PMOS_Y_MAX = 3.30         # PMOS channel top: pSD.i, 0.30 inside the PMOS pSD (3.60)

# --- kit DRC rule values the generators use (from sg13g2_tech_default.json) -------------
GATE_L_MIN = 0.13         # Gat.a
POLY_SPACE = 0.18         # Gat.b
POLY_ENDCAP = 0.18        # Gat.c, gate extension beyond Activ
POLY_ACTIV_SPACE = 0.07   # Gat.d
ACTIV_SPACE = 0.21        # Act.b
ACTIV_W_MIN = 0.15        # Act.a
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_ACTIV_ENC = 0.07     # Cnt.c
CONT_POLY_ENC = 0.07      # Cnt.d
POLYCONT_ACTIV_SPACE = 0.14   # Cnt.e
CONT_GATE_SPACE = 0.11    # Cnt.f
M1_W = 0.16               # M1.a
M1_SPACE = 0.18           # M1.b
M1_SPACE_WIDE = 0.22      # M1.e: beside a line wider than 0.30 over a run longer than 1.0
M1_CONT_ENDCAP = 0.05     # M1.c1
M2_SPACE = 0.21           # M2.b
ACTIV_JOG_GATE_SPACE = 0.15   # Activ width step this far from a gate, as the kit's cells do
DRC_GRID = 0.005          # the kit DRC's grid for contacts and Metal1 (its Offgrid checks)

# derived: contacted gate pitch (gate, contact-to-gate, contact, contact-to-gate)
CONTACTED_PITCH = GATE_L_MIN + 2 * CONT_GATE_SPACE + CONT     # 0.51
SD_EXT = CONT_ACTIV_ENC + CONT + CONT_GATE_SPACE              # Activ beyond a gate at a cell end
CONT_COL_ACTIV_MIN = CONT + 2 * CONT_ACTIV_ENC                 # 0.30: Activ of a contacted column,
                                                              # so the least W of a device beside one

# --- the flow's power grid over the rails -----------------------------------------------
# ORFS ihp-sg13g2 pdn.tcl joins the Metal1 rails to TopMetal1 stripes (add_pdn_connect): a via
# stack on a rail, at any x, whose Via1 has a Metal2 landing 0.29 tall centred on the rail
GRID_VIA_M2_HALF = 0.145
# so a cell's own Metal2 stays within this band (M2.b from the landing on either rail)
M2_BAND = (GRID_VIA_M2_HALF + M2_SPACE, ROW_H - GRID_VIA_M2_HALF - M2_SPACE)   # 0.355 .. 3.425

# --- cell edge ----------------------------------------------------------------------------
EDGE_ACTIV_MIN = ACTIV_SPACE / 2   # device Activ from the cell edge, so any two cells abut

# --- routing grids (pins must offer access on both) ---------------------------------------
# tech LEF: Metal1 horizontal pitch 0.42, Metal2 vertical pitch 0.48, offsets 0
# ORFS ihp-sg13g2 make_tracks.tcl: Metal1 0.48, Metal2 0.42
M1_TRACK_PITCHES = (0.42, 0.48)
M2_TRACK_PITCHES = (0.48, 0.42)


def sites(width_um: float) -> int:
    """Number of CoreSites a width occupies (must be a whole number)."""
    n = round(width_um / SITE_W)
    if abs(n * SITE_W - width_um) > 1e-6:
        raise ValueError(f"width {width_um} um is not a whole number of {SITE_W} um sites")
    return n


def tie_contact_xs(width_um: float) -> list[float]:
    """Centres of the tie contacts under the rails for a cell of this width."""
    n = sites(width_um)
    return [TIE_CONT_X0 + SITE_W * k for k in range(n)]
