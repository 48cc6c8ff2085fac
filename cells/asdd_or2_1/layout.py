"""Layout script of asdd_or2_1 (ASDDL dual-rail OR2: per rail a dynamic node X precharged by
a series PMOS pair on one input's two rails, Y_T's on A and Y_F's on B): the hand-worked strip
plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device sizes come from
sizing/asdc.csv; nets follow cells/asdd_or2_1/asdd_or2_1.sch. Columns c0..c10, gates g0..g6
(plan order); g5 gates an NMOS alone (the false rail's A_F: five NMOS, four PMOS in the
networks). Writes build/gds/asdd_or2_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, Jumper, Run, Stub, Strap

FAMILY = "planned_strip"
WIDTH_SITES = 12      # 7 gates and 3 breaks: 5.40 um of Activ and edge margins

X_Y = 1.14      # X_T's and X_F's runs over the NMOS diffusion, each from its inverter's gate
                # contact to its NMOS contact and its PMOS jumper
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact (the X jumpers land there)
N1_Y = 0.63     # N1's two NMOS contacts joined by a Metal2 strap (contacts low, under X_T's run)
AF_Y = 2.50     # the two A_F gates joined by one Metal1 run above the other pads
IN_Y = 1.80     # A_T / B_T / B_F gate contacts, between the X runs and A_F's run
PAD_DX = 0.085  # an inverter's gate contact off its gate line, away from the output strip

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    BREAK,
    Col("N1", "X_T", nc="bottom"),               # c2
    Gate("A_F", "MNTA2", "MPTA2"),               # g1
    Col("VSS", "P1", nc="bottom", pc=None),      # c3
    Gate("A_T", "MNTA", "MPTA"),                 # g2
    Col("X_T", "VDD"),                           # c4
    Gate("B_T", "MNTB", "MPFB"),                 # g3
    Col("N1", "P2", nc="bottom", pc=None),       # c5
    BREAK,
    Col("VSS", "P2", nc="bottom", pc=None),      # c6  (PMOS: one diffusion with c5)
    Gate("B_F", "MNFB", "MPFB2"),                # g4
    Col("N2", "X_F", nc=None),                   # c7
    Gate("A_F", "MNFA", None),                   # g5  (NMOS alone)
    Col("X_F", "-", pc=None),                    # c8  (no PMOS diffusion)
    BREAK,
    Col("VSS", "VDD", nc="bottom"),              # c9
    Gate("X_F", "MNIF", "MPIF"),                 # g6
    Col("Y_F", "Y_F"),                           # c10
]

WIRING = [
    # X_T: from its inverter's gate contact over the NMOS diffusion to its NMOS contact (c4);
    # its PMOS contact (c2) comes down a Metal2 jumper
    GatePad("X_T", 0, X_Y, PAD_DX),
    Run("X_T", ("g", 0, PAD_DX), ("c", 4), X_Y),
    Jumper("X_T", 2, X_Y, PC_Y),
    # X_F: from its PMOS contact (c7, down a Metal2 jumper) over the NMOS diffusion through its
    # NMOS contact (c8) to its inverter's gate contact
    Run("X_F", ("c", 7), ("g", 6, -PAD_DX), X_Y),
    GatePad("X_F", 6, X_Y, -PAD_DX),
    Jumper("X_F", 7, X_Y, PC_Y),
    # N1: its two NMOS contacts (c2, c5) joined under X_T's run
    Strap("N1", 2, 5, N1_Y),
    # inputs
    GatePad("A_F", 1, AF_Y), GatePad("A_F", 5, AF_Y),
    Run("A_F", ("g", 1), ("g", 5), AF_Y),
    GatePad("A_T", 2, IN_Y), GatePad("B_T", 3, IN_Y), GatePad("B_F", 4, IN_Y),
]
