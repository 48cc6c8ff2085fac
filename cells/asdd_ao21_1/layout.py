"""Layout script of asdd_ao21_1 (ASDDL dual-rail AND-OR21, Y = (A & B) | C: per rail a dynamic
node X precharged by a series PMOS pair on one input's two rails, Y_T's on A and Y_F's on C):
the hand-worked strip plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip.
Device sizes come from sizing/asdc.csv; nets follow cells/asdd_ao21_1/asdd_ao21_1.sch.
Columns c0..c12, gates g0..g9 (plan order); g1, g2, g4, g6 gate an NMOS alone (eight NMOS,
four PMOS in the networks). Writes build/gds/asdd_ao21_1.gds."""
from asdlib.layout.planned_strip import (BREAK, Bridge, Col, Gate, GatePad, PolyBar, Run, Strap,
                                         Stub, VRun)

FAMILY = "planned_strip"
WIDTH_SITES = 14      # 10 gates and 2 breaks: 6.42 um of Activ and edge margins

X_Y = 1.14      # X_T's and X_F's runs over the NMOS diffusion (other NMOS contacts low)
XF_PAD_Y = 1.60 # X_F's inverter contact: above A_T's diffusion, which reaches g9 (Cnt.e)
LOW_Y = 0.63    # N3's Metal1 run and N1's Metal2 strap under X's runs (their contacts low)
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact: P2's run, X_T's Metal2 strap
AF_Y = 2.65     # A_F's two gate contacts, joined by a Metal2 bridge over X_F's climb (c7),
                # M2.b below X_T's strap
AF_TAIL = (0.20, 0.05)  # Metal1 added below / above the g7 contact's landing (M1.d)
BT_Y = 1.80     # B_T's gate contact (off its line, away from X_T's climb on c2)
CT_Y = 2.30     # C_T's two gates joined by a poly bar across c4, the contact on the column
CF_Y = 1.80     # C_F's gate contact (off its line, away from X_F's climb on c7)
BF_Y = 2.20     # B_F's gate contact (off its line, away from X_F's climb on c7)
AT_Y = 2.05     # A_T's gate contact, above X_F's run, below the X_F inverter's PMOS
                # diffusion reaching g8 (Gat.d, Cnt.e), Gat.b from X_F's contact
DX = 0.085      # a gate contact off its gate line (away from an output strip or a climb)
COL_DX = 0.255  # from a gate line to the next contact column (the C_T contact on c4)

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD"),                           # c1
    BREAK,
    Col("X_T", "X_T", pc=None),                  # c2  (no PMOS beside it: X_T climbs here)
    Gate("B_T", "MNTB", None),                   # g1  (NMOS alone)
    Col("N1", "N1", nc="bottom", pc=None),       # c3
    Gate("C_T", "MNTC", None),                   # g2  (NMOS alone)
    Col("X_T", "VDD"),                           # c4
    Gate("C_T", "MNTC2", "MPFC"),                # g3
    Col("N2", "P2", nc=None),                    # c5
    Gate("A_F", "MNTA2", None),                  # g4  (NMOS alone)
    Col("VSS", "P2"),                            # c6
    Gate("C_F", "MNFC", "MPFC2"),                # g5
    Col("N3", "X_F", nc="bottom"),               # c7
    Gate("B_F", "MNFB", None),                   # g6  (NMOS alone)
    Col("X_F", "X_T", nc="top"),                 # c8
    Gate("A_F", "MNFA", "MPTA2"),                # g7
    Col("N3", "P1", nc="bottom", pc=None),       # c9
    BREAK,
    Col("N1", "P1", nc="bottom", pc=None),       # c10 (PMOS: one diffusion with c9)
    Gate("A_T", "MNTA", "MPTA"),                 # g8
    Col("VSS", "VDD"),                           # c11
    Gate("X_F", "MNIF", "MPIF"),                 # g9
    Col("Y_F", "Y_F"),                           # c12
]

WIRING = [
    # X_T: inverter contact, over the NMOS diffusion through its NMOS contacts (c2, c4), up
    # column c2 (no PMOS there) and along a Metal2 strap to its PMOS contact (c8)
    GatePad("X_T", 0, X_Y, DX),
    Run("X_T", ("g", 0, DX), ("c", 4), X_Y),
    VRun("X_T", ("c", 2), X_Y, PC_Y),
    Strap("X_T", 2, 8, PC_Y),
    # X_F: its PMOS contact (c7) down to the NMOS diffusion, through its NMOS contact (c8) to
    # its inverter
    Stub("X_F", 7, "p", X_Y),
    Run("X_F", ("c", 7), ("g", 9, -DX), X_Y),
    VRun("X_F", ("g", 9, -DX), X_Y, XF_PAD_Y),
    GatePad("X_F", 9, XF_PAD_Y, -DX),
    # inner nodes: N3 low under X_F's contact, N1 on a Metal2 strap, P2 over A_F's gate g4
    Run("N3", ("c", 7), ("c", 9), LOW_Y),
    Strap("N1", 3, 10, LOW_Y),
    Run("P2", ("c", 5), ("c", 6), PC_Y),
    # inputs
    GatePad("B_T", 1, BT_Y, DX),
    PolyBar("C_T", 2, 3, CT_Y), GatePad("C_T", 2, CT_Y, COL_DX),
    GatePad("A_F", 4, AF_Y), GatePad("A_F", 7, AF_Y),
    Bridge("A_F", ("g", 4), ("g", 7), AF_Y, AF_Y),
    VRun("A_F", ("g", 7), AF_Y - AF_TAIL[0], AF_Y + AF_TAIL[1]),
    GatePad("C_F", 5, CF_Y, -DX),
    GatePad("B_F", 6, BF_Y, DX),
    GatePad("A_T", 8, AT_Y),
]
