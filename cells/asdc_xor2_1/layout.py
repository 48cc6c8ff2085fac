"""Layout script of asdc_xor2_1 (ASD-CMOS dual-rail XOR2, Y = A ^ B): the hand-worked strip
plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device sizes come from
sizing/asdc.csv; nets follow cells/asdc_xor2_1/asdc_xor2_1.sch. Columns c0..c13, gates
g0..g9 (plan order). The two rails' networks are nested about the middle: A_F's two gates
meet there (a poly bar), B_F and B_T cross the middle on Metal1 runs, A_T (the outermost
pair) on a Metal2 bridge under the NMOS row. Writes build/gds/asdc_xor2_1.gds."""
from asdlib.layout.planned_strip import BREAK, Bridge, Col, Gate, GatePad, Jumper, PolyBar, Run, Stub, Strap, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 15      # 10 gates and 3 PMOS-row breaks: 7.14 um of Activ and edge margins

X_Y = 1.14      # X's run over the NMOS diffusion, from its NMOS contact and jumper to the inverter
XJ_Y = 2.74     # top of X's Metal2 jumper: on X's PMOS stub, under the P1 / P2 straps
P_Y = 3.20      # P1 / P2 Metal2 straps over the PMOS contacts (M2.b over X's jumper, M1.b of
                # the upright landings to the VDD rail)
A_Y = 1.62      # A_T's gate contacts (Cnt.e to the NMOS Activ), each with a Via1 to its bridge
A_TOP = 1.85    # A_T's gate contacts run up to here (Metal1 area with the via landing)
PS_Y = 2.95     # the middle P1 / P2 contacts' stubs (Metal1 area with the upright landing)
A_M2_Y = 0.65   # A_T's Metal2 run under the NMOS row
BF_Y = 1.67     # B_F's run and flat gate contacts: M1.b over X's top NMOS contacts
BT_Y = 2.01     # B_T's run: M1.b over B_F's (flat) gate contacts and run
AF_Y = 2.45     # A_F's poly bar and its contact, mid-break (its pin reaches the 0.48 grid
                # row at 2.40 with M1.b over B_T's run)
AF_DX = 0.51    # A_F's contact off g4: midway to g5 across the middle break
INV_DX = 0.085  # the inverter's gate contact off its gate line, away from the output strip

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD", nc="bottom", pc="top"),    # c1
    BREAK,
    Col("VSS", "P1", nc="bottom"),               # c2  (NMOS: one diffusion with c1)
    Gate("A_T", "MNTA", "MPTA"),                 # g1
    Col("N1", "VDD", nc=None),                   # c3
    Gate("B_F", "MNTB", "MPTB"),                 # g2
    Col("X_T", "P1", nc="top"),                  # c4
    Gate("B_T", "MNTB2", "MPTB2"),               # g3
    Col("N2", "X_T", nc=None),                   # c5
    Gate("A_F", "MNTA2", "MPTA2"),               # g4
    Col("VSS", "P1", nc="bottom"),               # c6
    BREAK,
    Col("VSS", "P2", nc=None),                   # c7  (NMOS: one diffusion with c6)
    Gate("A_F", "MNFA2", "MPFA2"),               # g5
    Col("N4", "X_F", nc=None),                   # c8
    Gate("B_F", "MNFB2", "MPFB2"),               # g6
    Col("X_F", "P2", nc="top"),                  # c9
    Gate("B_T", "MNFB", "MPFB"),                 # g7
    Col("N3", "VDD", nc=None),                   # c10
    Gate("A_T", "MNFA", "MPFA"),                 # g8
    Col("VSS", "P2", nc="bottom"),               # c11
    BREAK,
    Col("VSS", "VDD", nc="bottom", pc="top"),    # c12 (NMOS: one diffusion with c11)
    Gate("X_F", "MNIF", "MPIF"),                 # g9
    Col("Y_F", "Y_F"),                           # c13
]


def _x(r, g_inv, c_n, c_j, s):
    """X of one rail: over the NMOS diffusion from the inverter's gate contact through its NMOS
    contact c_n to the jumper column c_j (no NMOS contact there), up in Metal2 to its PMOS stub.
    s = +1 for the true rail (inverter on the left), -1 for the false rail."""
    x = f"X_{r}"
    return [
        GatePad(x, g_inv, X_Y, s * INV_DX),
        Run(x, ("g", g_inv, s * INV_DX), ("c", c_j), X_Y),
        Stub(x, c_n, "n", X_Y),
        Stub(x, c_j, "p", XJ_Y),
        Jumper(x, c_j, X_Y, XJ_Y),
    ]


WIRING = (_x("T", 0, 4, 5, 1) + _x("F", 9, 9, 8, -1) + [
    # P1 / P2: three PMOS contacts each, Metal2 over the row
    # (upright landings on the two middle columns, one break apart; their stubs reach down
    # for Metal1 area)
    Strap("P1", 2, 4, P_Y), Strap("P1", 4, 6, P_Y, narrow=True), Stub("P1", 6, "p", PS_Y),
    Strap("P2", 9, 11, P_Y), Strap("P2", 7, 9, P_Y, narrow=True), Stub("P2", 7, "p", PS_Y),
    # inputs: A_F's gates meet in the middle (poly bar); B_F and B_T on Metal1 runs; A_T on
    # a Metal2 bridge under the NMOS row
    PolyBar("A_F", 4, 5, AF_Y), GatePad("A_F", 4, AF_Y, AF_DX),
    GatePad("B_F", 2, BF_Y, flat=True), GatePad("B_F", 6, BF_Y, flat=True), Run("B_F", ("g", 2), ("g", 6), BF_Y),
    GatePad("B_T", 3, BT_Y, flat=True), GatePad("B_T", 7, BT_Y, flat=True), Run("B_T", ("g", 3), ("g", 7), BT_Y),
    GatePad("A_T", 1, A_Y), GatePad("A_T", 8, A_Y),
    VRun("A_T", ("g", 1), A_Y, A_TOP), VRun("A_T", ("g", 8), A_Y, A_TOP),
    Bridge("A_T", ("g", 1), ("g", 8), A_Y, A_M2_Y),
])
