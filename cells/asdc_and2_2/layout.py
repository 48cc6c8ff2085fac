"""Layout script of asdc_and2_2 (ASD-CMOS dual-rail AND2, drive 2): the strip plan of
docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device sizes come from
sizing/asdc.csv (network NMOS of two fingers, output PMOS of three); nets follow
cells/asdc_and2_2/asdc_and2_2.sch. Columns c0..c14, gates g0..g13 (plan order), no break:

    NMOS   Y_T|X|VSS .   .  .  VSS|A|N1 |B|X_T|B|N1|A|VSS|B|X_F|B|VSS|A|X_F|A|VSS .   .  .  VSS|X|Y_F
    PMOS   Y_T|X|VDD|X|Y_T|X|VDD|A|X_T|B|VDD .  .  .   .  .  X_F|B|P1 |A|VDD .  VDD|X|Y_F|X|VDD|X|Y_F

The true rail on the left (its output inverter of three PMOS fingers, then the series NMOS
network folded about X_T: the two N1 columns joined by Metal1 under X_T's top contact), the
false rail mirrored on the right (parallel NMOS, each input's two fingers side by side so a
poly bar joins them, B_F's outside so that X_F's PMOS drain shares c8 with an NMOS drain). A_T's two gates lie either side of B_T's: a Metal1 run joins their
contacts, and X_T crosses it in Metal2 (a jumper up from its NMOS contact). Each inverter's
three gates are joined by a poly bar; the two Y columns of a rail by
a Metal2 strap over the PMOS contacts. Writes build/gds/asdc_and2_2.gds."""
from asdlib.layout.planned_strip import Col, Gate, GatePad, Jumper, PolyBar, Run, Strap, Stub

FAMILY = "planned_strip"
WIDTH_SITES = 17      # 14 gates, no break: 7.44 um of Activ fit 16 sites; A_F's access on the ORFS grid needs 17

X_Y = 2.10      # each rail's X run and its inverter's poly bar and contact, between the bands
                # (the inverter PMOS start at 2.40: the bar clears them by Gat.d)
N1_Y = 0.52     # N1's Metal1 run from c4 to c6 under X_T's top contact (M1.e from the VSS rail)
AT_Y = 1.50     # A_T's gate contacts and the Metal1 run joining them over c4..c6
XJ_Y = 1.00     # X_T's jumper foot on its NMOS top contact (c5)
BT_Y = 2.55     # B_T's poly bar and contact (g5), above X_T's run
AF_Y = 2.55     # A_F's contact on g9, above X_F's run
AF_BAR_Y = 1.85 # A_F's poly bar (g9, g10): under the PMOS of c11 by Gat.d
BF_Y = 2.10     # B_F's poly bar and contact, off g7 by BF_DX
BF_DX = -0.10
XF_N_Y = 1.40   # X_F's run joining its columns c8 and c10 over the VSS column c9
Y_M2 = 3.20     # the Y straps over the PMOS contacts

STRIP = [
    Col("Y_T", "Y_T"),                            # c0
    Gate("X_T", "MNIT", "MPIT"),                  # g0
    Col("VSS", "VDD"),                            # c1
    Gate("X_T", None, "MPIT"),                    # g1
    Col("VSS", "Y_T", nc=None),                   # c2
    Gate("X_T", None, "MPIT"),                    # g2
    Col("VSS", "VDD"),                            # c3
    Gate("A_T", "MNTA", "MPTA"),                  # g3
    Col("N1", "X_T", nc="bottom"),                # c4
    Gate("B_T", "MNTB", "MPTB"),                  # g4
    Col("X_T", "VDD", nc="top"),                  # c5
    Gate("B_T", "MNTB", None),                    # g5
    Col("N1", "VDD", nc="bottom", pc=None),       # c6
    Gate("A_T", "MNTA", None),                    # g6
    Col("VSS", "VDD", pc=None),                   # c7
    Gate("B_F", "MNFB", None),                    # g7
    Col("X_F", "X_F"),                            # c8
    Gate("B_F", "MNFB", "MPFB"),                  # g8
    Col("VSS", "P1", pc=None),                    # c9
    Gate("A_F", "MNFA", "MPFA"),                  # g9
    Col("X_F", "VDD"),                            # c10
    Gate("A_F", "MNFA", None),                    # g10
    Col("VSS", "VDD"),                            # c11
    Gate("X_F", None, "MPIF"),                    # g11
    Col("VSS", "Y_F", nc=None),                   # c12
    Gate("X_F", None, "MPIF"),                    # g12
    Col("VSS", "VDD"),                            # c13
    Gate("X_F", "MNIF", "MPIF"),                  # g13
    Col("Y_F", "Y_F"),                            # c14
]

WIRING = [
    # true rail: the inverter's gates on one poly bar, X_T from its contact on g2 to the
    # network's X_T columns (PMOS c4; NMOS c5 by a Metal2 jumper over A_T's run); the two Y_T columns strapped in Metal2
    PolyBar("X_T", 0, 2, X_Y), GatePad("X_T", 2, X_Y),
    Run("X_T", ("g", 2), ("c", 5), X_Y), Stub("X_T", 4, "p", X_Y), Jumper("X_T", 5, XJ_Y, X_Y),
    Strap("Y_T", 0, 2, Y_M2),
    Run("N1", ("c", 4), ("c", 6), N1_Y),
    GatePad("A_T", 3, AT_Y), GatePad("A_T", 6, AT_Y), Run("A_T", ("g", 3), ("g", 6), AT_Y),
    PolyBar("B_T", 4, 5, BT_Y), GatePad("B_T", 5, BT_Y),
    # false rail: X_F's columns c8 (both rows) and c10 (NMOS) joined over c9, and from c10
    # to the inverter's contact on g11
    Stub("X_F", 8, "n", XF_N_Y), Stub("X_F", 8, "p", XF_N_Y), Run("X_F", ("c", 8), ("c", 10), XF_N_Y),
    Stub("X_F", 10, "n", X_Y), Run("X_F", ("c", 10), ("g", 11), X_Y),
    PolyBar("X_F", 11, 13, X_Y), GatePad("X_F", 11, X_Y),
    Strap("Y_F", 12, 14, Y_M2),
    PolyBar("A_F", 9, 10, AF_BAR_Y), GatePad("A_F", 9, AF_Y),
    # B_F's contact off g7 towards c7 (whose Metal1 ends at its NMOS contacts), clear of X_F's
    # column c8
    PolyBar("B_F", 7, 8, BF_Y), GatePad("B_F", 7, BF_Y, BF_DX),
]
