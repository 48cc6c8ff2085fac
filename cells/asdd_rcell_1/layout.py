"""Layout script of asdd_rcell_1 (ASDDL R cell, the null injector: Y = A while RESET = 0, null
while RESET = 1; per rail a dynamic node X precharged by a series PMOS pair on A's two rails,
the A rail's NMOS, and the output NOR2 with RESET): the hand-worked strip plan of
docs/layout_plans.md, laid by asdlib.layout.planned_strip. Device sizes come from
sizing/asdc.csv; nets follow cells/asdd_rcell_1/asdd_rcell_1.sch. Columns c0..c10, gates
g0..g7 (plan order); the middle (c2..c8) is asdc_rcell_1's output stages with the two RESET
gates meeting at c5; g0 and g6 gate a PMOS alone (the pair's second device of each rail).
The two A_T gates (g1, g6) and the two A_F gates (g0, g7) stand on either side of the output
stages: each pair is joined by a Metal2 bridge over them. Writes build/gds/asdd_rcell_1.gds."""
from asdlib.layout.planned_strip import BREAK, Bridge, Col, Gate, GatePad, PolyBar, Run, Stub, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 12

X_Y = 1.14      # X's run over the NMOS diffusion, from its columns to the NOR's gate contact
Y_Y = 1.80      # Y's jog from its NMOS contact across to its PMOS contact
A_Y = 2.00      # the A gate contacts; A_F's with a Via1 to its bridge
AF_M2_Y = 0.65  # A_F's Metal2 run under the NMOS row
AF_Y = 2.52     # A_F's pin arm: up from its left contact and across over c1 (its access, M2.b
                # above its Via1)
AT_Y = 2.55     # A_T's Metal1 across to the supply columns c2 / c8 and up to its Via1 there
                # (room above A_F's contact for A_F's access)
AT_M2_Y = 3.25  # A_T's Metal2 run over the PMOS row
R_Y = 1.60      # RESET: the poly bar joining the two RESET gates, its contact at c5
PIN_DX = 0.085  # a gate contact off its gate line (A_T's away from X's PMOS column; X's away
                # from Y's NMOS contact)
AF_DX = 0.115   # A_F's contact further off (its Via1 landing M1.b from X's PMOS stub; Gat.b
                # to A_T's gate line)
STRIP = [
    Col("X_T", "X_T", nc=None),                  # c0  (X_T's PMOS contact)
    Gate("A_F", None, "MPTA2"),                  # g0  (PMOS alone)
    Col("X_T", "P1", pc=None),                   # c1
    Gate("A_T", "MNTA", "MPTA"),                 # g1
    Col("VSS", "VDD", nc="bottom"),              # c2
    BREAK,
    Col("VSS", "Y_T", nc=None),                  # c3  (NMOS: one diffusion with c2)
    Gate("X_T", "MNIT", "MPIT"),                 # g2
    Col("Y_T", "P2", pc=None),                   # c4
    Gate("RESET", "MNRT", "MPRT"),               # g3
    Col("VSS", "VDD"),                           # c5
    Gate("RESET", "MNRF", "MPRF"),               # g4
    Col("Y_F", "P4", pc=None),                   # c6
    Gate("X_F", "MNIF", "MPIF"),                 # g5
    Col("VSS", "Y_F"),                           # c7
    BREAK,
    Col("X_F", "VDD", nc=None),                  # c8  (no NMOS beside it)
    Gate("A_T", None, "MPFA"),                   # g6  (PMOS alone)
    Col("VSS", "P3", nc="bottom", pc=None),      # c9
    Gate("A_F", "MNFA", "MPFA2"),                # g7
    Col("X_F", "X_F"),                           # c10
]


def _x(r, c_p, c_n, g_x, s):
    """X of one rail: down from its PMOS contact, over the NMOS diffusion to the NOR's gate."""
    x = f"X_{r}"
    return [Stub(x, c_p, "p", X_Y), Stub(x, c_n, "n", X_Y),
            Run(x, ("c", c_p), ("g", g_x, -s * PIN_DX), X_Y),
            GatePad(x, g_x, X_Y, -s * PIN_DX)]


def _y(r, c_p, c_n):
    """Y of one rail: up from its NMOS contact, across, down to its PMOS contact."""
    y = f"Y_{r}"
    return [Stub(y, c_n, "n", Y_Y), Stub(y, c_p, "p", Y_Y), Run(y, ("c", c_p), ("c", c_n), Y_Y)]


WIRING = (_x("T", 0, 1, 2, s=1) + _x("F", 10, 10, 5, s=-1)
          + _y("T", 3, 4) + _y("F", 7, 6)
          + [GatePad("A_F", 0, A_Y, AF_DX), GatePad("A_F", 7, A_Y, -AF_DX),
             Bridge("A_F", ("g", 0, AF_DX), ("g", 7, -AF_DX), A_Y, AF_M2_Y, narrow=True),
             VRun("A_F", ("g", 0, AF_DX), A_Y, AF_Y), Run("A_F", ("g", 0, AF_DX), ("c", 1), AF_Y),
             GatePad("A_T", 1, A_Y, PIN_DX, flat=True), GatePad("A_T", 6, A_Y, -PIN_DX, flat=True),
             Run("A_T", ("g", 1, PIN_DX), ("c", 2), A_Y), Run("A_T", ("c", 8), ("g", 6, -PIN_DX), A_Y),
             VRun("A_T", ("c", 2), A_Y, AT_Y), VRun("A_T", ("c", 8), A_Y, AT_Y),
             Bridge("A_T", ("c", 2), ("c", 8), AT_Y, AT_M2_Y, narrow=True),
             PolyBar("RESET", 3, 4, R_Y), GatePad("RESET", 3, R_Y, 0.255)])
