"""Layout script of asdc_d2s_1 (ASD-CMOS dual-rail to single-rail converter: Y = A_T,
V = A_T | A_F): the hand-worked strip plan of docs/layout_plans.md, laid by
asdlib.layout.planned_strip. Device sizes come from sizing/asdc.csv; nets follow
cells/asdc_d2s_1/asdc_d2s_1.sch. Columns c0..c7, gates g0..g4 (plan order): V's inverter,
V's NOR2 on A_F and A_T, Y's first inverter on A_T (its gate beside the NOR's A_T gate across
a supply column, joined by a poly bar) and Y's output inverter. All Metal1.
Writes build/gds/asdc_d2s_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, PolyBar, Run, Stub

FAMILY = "planned_strip"
WIDTH_SITES = 9       # 5 gates and 2 breaks need 4.08 um

XV_Y = 1.80     # XV's jog from its NMOS contact to its PMOS contact, on to V's inverter gate
AF_Y = 2.20     # A_F's gate contact, above XV's jog
AT_Y = 1.72     # A_T's poly bar over the supply column c4, its contact on the column
XY_Y = 1.60     # XY: its column joined through the channel, on to Y's inverter gate
PIN_DX = 0.085  # a gate contact off its gate line, away from the column beside it that
                # carries Metal1 at its height

STRIP = [
    Col("V", "V"),                               # c0
    Gate("XV", "MNV", "MPV"),                    # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    BREAK,
    Col("VSS", "XV", nc=None),                   # c2  (NMOS: one diffusion with c1)
    Gate("A_F", "MNVF", "MPVF"),                 # g1
    Col("XV", "P1", pc=None),                    # c3
    Gate("A_T", "MNVT", "MPVT"),                 # g2
    Col("VSS", "VDD", nc="bottom"),              # c4
    Gate("A_T", "MNY1", "MPY1"),                 # g3
    Col("XY", "XY"),                             # c5
    BREAK,
    Col("VSS", "VDD"),                           # c6
    Gate("XY", "MNY", "MPY"),                    # g4
    Col("Y", "Y"),                               # c7
]

WIRING = [
    # XV: NMOS contact c3 up, PMOS contact c2 down, joined across g1, on to V's inverter gate
    Stub("XV", 3, "n", XV_Y), Stub("XV", 2, "p", XV_Y),
    Run("XV", ("g", 0, PIN_DX), ("c", 3), XV_Y),
    GatePad("XV", 0, XV_Y, PIN_DX),
    GatePad("A_F", 1, AF_Y, PIN_DX),
    # A_T: the NOR's gate and Y's first inverter's gate, one poly bar over c4
    PolyBar("A_T", 2, 3, AT_Y), GatePad("A_T", 2, AT_Y, 0.255),
    # XY: its column joined through the channel, across the break to Y's inverter gate
    Stub("XY", 5, "n", XY_Y), Stub("XY", 5, "p", XY_Y),
    Run("XY", ("c", 5), ("g", 4, -PIN_DX), XY_Y),
    GatePad("XY", 4, XY_Y, -PIN_DX),
]
