"""Layout script of asdc_ao21_1 (ASD-CMOS dual-rail AND-OR21): the hand-worked strip plan of
docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device sizes come from
sizing/asdc.csv; nets follow cells/asdc_ao21_1/asdc_ao21_1.sch. Columns c0..c10, gates g0..g7
(plan order). Writes build/gds/asdc_ao21_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, Run, Stub, Strap, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 13      # the strip fits 12; pin access on both routing grids needs the 13th

X_Y = 1.14      # X's run over the NMOS diffusion, at the inverter's gate contact
IN_Y = (2.10, 1.92, 1.65)   # input gate contacts (pins) of C, B, A: chosen so every pin reaches both grids
XT_PAD_Y = 1.60 # X_T's inverter contact: above C_T's diffusion (Cnt.e), which reaches g0
PC_Y = 3.15     # centre of the PMOS contacts (0.30 um devices at the row's PMOS top)
INV_DX = 0.085  # the inverter's gate contact off its gate line, away from the output strip
PIN_DX = 0.085  # an input's gate contact off its gate line, away from an X column or a
                # neighbouring gate contact (Gat.b between pads)

STRIP = [
    Col("Y_T", "Y_T"),                       # c0
    Gate("X_T", "MNIT", "MPIT"),             # g0
    Col("VSS", "VDD"),                       # c1
    Gate("C_T", "MNTC", "MPTC"),             # g1
    Col("X_T", "P1", nc="top"),              # c2
    Gate("B_T", "MNTB", "MPTB"),             # g2
    Col("N1", "X_T", nc=None),               # c3
    Gate("A_T", "MNTA", "MPTA"),             # g3
    Col("VSS", "P1"),                        # c4
    BREAK,
    Col("VSS", "VDD"),                       # c5
    Gate("C_F", "MNFC", "MPFC"),             # g4
    Col("N2", "X_F", nc="bottom"),           # c6
    Gate("B_F", "MNFB", "MPFB"),             # g5
    Col("X_F", "P2", nc="top", pc=None),     # c7
    Gate("A_F", "MNFA", "MPFA"),             # g6
    Col("N2", "VDD", nc="bottom"),           # c8
    BREAK,
    Col("VSS", "VDD"),                       # c9
    Gate("X_F", "MNIF", "MPIF"),             # g7
    Col("Y_F", "Y_F"),                       # c10
]

WIRING = [
    # true rail: X_T over the NMOS diffusion to the inverter, and down from its PMOS contact
    # on column c3 (no Metal1 crosses the channel there); P1 over it on a Metal2 strap
    GatePad("X_T", 0, XT_PAD_Y, INV_DX),
    VRun("X_T", ("g", 0, INV_DX), X_Y, XT_PAD_Y),
    Run("X_T", ("g", 0, INV_DX), ("c", 3), X_Y),
    Stub("X_T", 3, "p", X_Y),
    Strap("P1", 2, 4, PC_Y),
    GatePad("C_T", 1, IN_Y[0], -PIN_DX), GatePad("B_T", 2, IN_Y[1], -PIN_DX),
    GatePad("A_T", 3, IN_Y[2], PIN_DX),
    # false rail: N2 low across X_F's NMOS contact; X_F down column c6 and on to its inverter
    Run("N2", ("c", 6), ("c", 8), 0.63),
    Stub("X_F", 6, "p", X_Y),
    Run("X_F", ("c", 6), ("g", 7, -INV_DX), X_Y),
    GatePad("X_F", 7, X_Y, -INV_DX),
    GatePad("C_F", 4, IN_Y[0], -PIN_DX), GatePad("B_F", 5, IN_Y[1], PIN_DX),
    GatePad("A_F", 6, IN_Y[2], PIN_DX),
]
