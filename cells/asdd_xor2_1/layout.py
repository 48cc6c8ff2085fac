"""Layout script of asdd_xor2_1 (ASDDL dual-rail XOR2, Y = A ^ B: per rail a dynamic node X
precharged by a series PMOS pair on one input's two rails, Y_T's on A and Y_F's on B): the
hand-worked strip plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device
sizes come from sizing/asdc.csv; nets follow cells/asdd_xor2_1/asdd_xor2_1.sch. Columns
c0..c11, gates g0..g9 (plan order). Each rail's NMOS 4-cycle lies in one diffusion with its
pair gates at the supply ends; the four inner gates (g2, g3, g6, g7) gate an NMOS alone.
A_T crosses on a Metal2 bridge under the NMOS row, B_F, A_F and B_T on Metal1 runs.
Writes build/gds/asdd_xor2_1.gds."""
from asdlib.layout.planned_strip import BREAK, Bridge, Col, Gate, GatePad, Jumper, Run, Stub, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 13      # 10 gates and 1 PMOS-row break: 5.91 um of Activ and edge margins

X_Y = 1.14      # X's run over the NMOS diffusion, from its inverter's gate contact through its
                # NMOS contact to its PMOS jumper
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact (P runs and X jumpers there)
XS_Y = 2.80     # X's PMOS stub reaches down here (Metal1 area with the narrow landing)
A_Y = 1.62      # A_T's gate contacts (Cnt.e to the NMOS Activ), each with a Via1 to its bridge
A_TOP = 1.85    # A_T's gate contacts run up to here (Metal1 area with the via landing)
A_PIN = 2.52    # A_T's g1 contact runs on up to here: its pin access, above the bridge's
                # Metal2 leg (M2.b), below the PMOS contacts (the grids' rows 2.40 / 2.52)
A_M2_Y = 0.65   # A_T's Metal2 run under the NMOS row
BF_Y = 1.67     # B_F's run and flat gate contacts
AF_Y = 2.01     # A_F's run: M1.b over B_F's
BT_Y = 2.35     # B_T's run: M1.b over A_F's and over A_T's contact tops (1.85)
INV_DX = 0.085  # the inverter's gate contact off its gate line, away from the output strip
INV_Y = 1.60    # the inverter's gate contact: above the NMOS diffusion the pair gate's 0.90 um
                # device brings to the shared supply column (Cnt.e, Act.c)
BT_DX = -0.085  # B_T's second contact off g8, away from the inverter's PMOS diffusion
A1_Y = 2.14     # A_T's g1 poly contact: above the inverter's and B_F's poly contacts (Gat.b),
                # below the inverter's PMOS diffusion; its Metal1 runs down to the bridge's via
SIDE_DX = 0.085 # B_F's g5 and A_T's g7 contacts off their gate lines, away from g6: room for
                # A_F's pin access bar there (the only place no other run passes above or below)

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    Gate("A_T", "MNTA", "MPTA"),                 # g1
    Col("N1", "P1", nc=None),                    # c2
    Gate("B_F", "MNTB", None),                   # g2  (NMOS alone)
    Col("X_T", "-", pc=None),                    # c3
    Gate("B_T", "MNTB2", None),                  # g3  (NMOS alone)
    Col("N2", "P1", nc=None),                    # c4
    Gate("A_F", "MNTA2", "MPTA2"),               # g4
    Col("VSS", "X_T", nc="bottom"),              # c5
    BREAK,
    Col("VSS", "X_F", nc="bottom"),              # c6  (NMOS: one diffusion with c5)
    Gate("B_F", "MNFB2", "MPFB2"),               # g5
    Col("N4", "P2", nc=None),                    # c7
    Gate("A_F", "MNFA2", None),                  # g6  (NMOS alone)
    Col("X_F", "-", pc=None),                    # c8
    Gate("A_T", "MNFA", None),                   # g7  (NMOS alone)
    Col("N3", "P2", nc=None),                    # c9
    Gate("B_T", "MNFB", "MPFB"),                 # g8
    Col("VSS", "VDD", nc="bottom"),              # c10
    Gate("X_F", "MNIF", "MPIF"),                 # g9
    Col("Y_F", "Y_F"),                           # c11
]


def _x(r, g_inv, c_n, c_j, s):
    """X of one rail: down from the inverter's gate contact, over the NMOS diffusion through its NMOS
    contact c_n to the jumper column c_j (whose NMOS contact is VSS's, at the row bottom), up a
    narrow Metal2 jumper to its PMOS contact. s = +1: inverter on the left, -1: on the right."""
    x = f"X_{r}"
    return [
        GatePad(x, g_inv, INV_Y, s * INV_DX),
        VRun(x, ("g", g_inv, s * INV_DX), X_Y, INV_Y),
        Run(x, ("g", g_inv, s * INV_DX), ("c", c_j), X_Y),
        Stub(x, c_n, "n", X_Y),
        Stub(x, c_j, "p", XS_Y),
        Jumper(x, c_j, X_Y, PC_Y, narrow=True),
    ]


WIRING = (_x("T", 0, 3, 5, 1) + _x("F", 9, 8, 6, -1) + [
    # P1 / P2: two PMOS contacts each, one NMOS-alone pair of gates apart
    Run("P1", ("c", 2), ("c", 4), PC_Y),
    Run("P2", ("c", 7), ("c", 9), PC_Y),
    # inputs: B_F, A_F, B_T on Metal1 runs with flat gate contacts; A_T on a Metal2 bridge
    GatePad("B_F", 2, BF_Y, flat=True), GatePad("B_F", 5, BF_Y, -SIDE_DX, flat=True),
    Run("B_F", ("g", 2), ("g", 5, -SIDE_DX), BF_Y),
    GatePad("A_F", 4, AF_Y, flat=True), GatePad("A_F", 6, AF_Y, flat=True), Run("A_F", ("g", 4), ("g", 6), AF_Y),
    GatePad("B_T", 3, BT_Y, flat=True), GatePad("B_T", 8, BT_Y, BT_DX, flat=True),
    Run("B_T", ("g", 3), ("g", 8, BT_DX), BT_Y),
    GatePad("A_T", 1, A1_Y), GatePad("A_T", 7, A_Y, SIDE_DX),
    VRun("A_T", ("g", 1), A_Y, A_PIN), VRun("A_T", ("g", 7, SIDE_DX), A_Y, A_TOP),
    Bridge("A_T", ("g", 1), ("g", 7, SIDE_DX), A_Y, A_M2_Y),
])
