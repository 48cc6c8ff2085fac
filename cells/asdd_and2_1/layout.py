"""Layout script of asdd_and2_1 (ASDDL dual-rail AND2: per rail a dynamic node X precharged by
a series PMOS pair on one input's two rails, Y_T's on A and Y_F's on B): the hand-worked strip
plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device sizes come from
sizing/asdc.csv; nets follow cells/asdd_and2_1/asdd_and2_1.sch. Columns c0..c10, gates g0..g6
(plan order); g5 gates an NMOS alone (the false rail's root B_T: five NMOS, four PMOS in the
networks). Writes build/gds/asdd_and2_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, Jumper, Run, Stub, Strap, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 12      # 7 gates and 3 breaks: 5.40 um of Activ and edge margins

XT_Y = 1.14     # X_T's run over the NMOS diffusion, from its NMOS contact to its inverter
XT_PAD_Y = 1.60 # X_T's inverter contact: above the NMOS diffusion B_T's device (g5) brings
                # to the inverter's supply column (Cnt.e)
BT2_Y = 2.00    # the second B_T gate's contact: on g5's line, which ends below the
                # inverter's PMOS diffusion (Gat.d), then up to B_T's run
XF_Y = 1.75     # X_F's run through the channel, from its inverter to its NMOS and PMOS contacts
XF_STRAP_Y = 0.63   # X_F's two NMOS contacts joined by a Metal2 strap (contacts low)
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact (X_T's jumper lands there)
BT_Y = 2.50     # the two B_T gates joined by one Metal1 run above the A pads
A_Y = 1.80      # A_T / A_F gate contacts, between X_T's run and B_T's run
BF_Y = 2.30     # B_F's gate contact, above X_F's run
PAD_DX = 0.085  # a gate contact off its gate line (the inverters' away from the output
                # strips; B_F's away from X_F's PMOS column; B_T's second from VDD's column,
                # A_F's from that one's poly)

STRIP = [
    Col("Y_F", "Y_F"),                           # c0
    Gate("X_F", "MNIF", "MPIF"),                 # g0
    Col("VSS", "VDD"),                           # c1
    BREAK,
    Col("VSS", "X_F", nc=None),                  # c2  (NMOS: one diffusion with c1)
    Gate("B_F", "MNFB2", "MPFB2"),               # g1
    Col("X_F", "P2", pc=None),                   # c3
    BREAK,
    Col("X_T", "P2", pc=None),                   # c4  (PMOS: one diffusion with c3)
    Gate("B_T", "MNTB", "MPFB"),                 # g2
    Col("N1", "VDD", nc=None),                   # c5
    Gate("A_T", "MNTA", "MPTA"),                 # g3
    Col("VSS", "P1", nc="bottom", pc=None),      # c6
    BREAK,
    Col("X_F", "P1", nc="bottom", pc=None),      # c7  (PMOS: one diffusion with c6)
    Gate("A_F", "MNFA", "MPTA2"),                # g4
    Col("N2", "X_T", nc=None),                   # c8
    Gate("B_T", "MNFB", None),                   # g5  (NMOS alone)
    Col("VSS", "VDD", nc="bottom"),              # c9
    Gate("X_T", "MNIT", "MPIT"),                 # g6
    Col("Y_T", "Y_T"),                           # c10
]

WIRING = [
    # X_F: inverter contact, through the channel to its PMOS contact (c2) and NMOS contact
    # (c3); its second NMOS contact (c7) on a Metal2 strap low over the NMOS diffusion
    GatePad("X_F", 0, XF_Y, PAD_DX),
    Run("X_F", ("g", 0, PAD_DX), ("c", 3), XF_Y),
    Stub("X_F", 2, "p", XF_Y), Stub("X_F", 3, "n", XF_Y),
    Strap("X_F", 3, 7, XF_STRAP_Y),
    # X_T: from its NMOS contact (c4) over the NMOS diffusion to its inverter; its PMOS
    # contact (c8) comes down on a Metal2 jumper, leaving the channel to B_T's run
    Run("X_T", ("c", 4), ("g", 6, -PAD_DX), XT_Y),
    VRun("X_T", ("g", 6, -PAD_DX), XT_Y, XT_PAD_Y),
    GatePad("X_T", 6, XT_PAD_Y, -PAD_DX),
    Jumper("X_T", 8, XT_Y, PC_Y),
    # inputs
    GatePad("B_F", 1, BF_Y, PAD_DX),
    GatePad("B_T", 2, BT_Y), GatePad("B_T", 5, BT2_Y, -PAD_DX),
    Run("B_T", ("g", 2), ("g", 5, -PAD_DX), BT_Y),
    VRun("B_T", ("g", 5, -PAD_DX), BT2_Y, BT_Y),
    GatePad("A_T", 3, A_Y), GatePad("A_F", 4, A_Y, -PAD_DX),
]
