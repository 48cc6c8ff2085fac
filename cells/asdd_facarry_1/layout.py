"""Layout script of asdd_facarry_1 (ASDDL dual-rail full-adder carry, Y = majority(A, B, C): per
rail a dynamic node X precharged by a series PMOS pair on one input's two rails, Y_T's on A and
Y_F's on B): the strip plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip.
Device sizes come from sizing/asdc.csv; nets follow cells/asdd_facarry_1/asdd_facarry_1.sch.
Columns c0..c16, gates g0..g13 (plan order). The two output inverters stand back to back in the
middle on a shared supply column, each rail's network beside its own inverter (the false rail's
on the left, the true rail's on the right), its X column next to the break by the output
column; the two breaks are the ones the six odd nodes of the NMOS graph need. Eight network
gates are NMOS alone (g2..g5, g8..g11). Only A_F and B_T gate both rails: they cross the middle
on Metal2 (B_T under the NMOS row, A_F over the PMOS row), everything else stays in its half.
Writes build/gds/asdd_facarry_1.gds."""
from asdlib.layout.planned_strip import BREAK, Bridge, Col, Gate, GatePad, PolyBar, Run, Strap, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 19      # 14 gates and 2 breaks: 8.46 um of Activ, 8.67 with the edge margins

X_Y = 0.63      # X's run joining its two NMOS contacts, at the row bottom (the bottom contact's
                # centre: NMOS bottom 0.48 + Cnt.c 0.07 + half a contact), under the N6 / N1
                # top contact between them
N_Y = 1.14      # N6's / N1's run over the NMOS diffusion between its top contacts, over X's and
                # VSS's bottom contacts
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact: X's run to its PMOS contact, X_F's
                # Metal2 hop over the VDD contact c2
INV_Y = 1.60    # the inverters' gate contacts: Cnt.e (0.14) above the X column's 0.90 um NMOS
                # Activ (1.38)
INV_DX = 0.625  # ... 0.14 off the X column towards the break (the pad keeps Gat.b from the
                # network's first gate, 0.255 beyond the column): 0.765 - 0.14 from the inverter
C_Y = 1.60      # C's poly bar across the X column between its two gates, and the contact on
                # that column: Gat.d / Cnt.e above the column's NMOS Activ
BT_Y = 1.70     # B_T's gate contacts, each with a Via1 down to its Metal2 run: the upright via
                # landing (0.29 tall) keeps M1.b over the top contacts' Metal1 (1.36, N1 at c11)
BT_TOP = 2.00   # B_T's g1 / g8 contact Metal1 runs up to here (M1.d area with the via landing)
BT_M2_Y = 0.65  # B_T's Metal2 run under the NMOS row (as asdd_xor2_1's A_T): M2.b below every
                # pin's Via1 landing, inside M2_BAND (0.355)
BT_DX = 0.11    # B_T's g8 contact off its gate line, away from X_T's climb on c10: its upright
                # via landing (0.21 wide) keeps M1.b from the climb; its pad keeps Gat.b to g9
AF_Y = 2.35     # A_F's run joining its false gates (g2, g5) and its g12 contact: M1.b above
                # C_F's contact and pin bars (to 2.025), its own pin on the 2.40 / 2.52 rows
AF_LOW = 2.05   # A_F's g12 contact Metal1 runs down to here (M1.d area with the via landing)
AF_M2_Y = 3.20  # A_F's Metal2 run over the PMOS contacts (as asdc_xor2_1's straps), inside
                # M2_BAND (3.425), clear of X_F's hop (c1..c3) along x
DX = 0.085      # A_F's g5 contact off its gate line, away from X_F's climb on c6 (M1.b; its
                # pad keeps Gat.b to g4)
COL_DX = 0.255  # from a gate line to the next contact column (C's contact on the X column)
PIN_Y = 2.10    # B_F's and A_T's gate contacts: on the 2.10 routing row, below the PMOS Activ
                # (Cnt.e)

STRIP = [
    Col("N6", "X_F", nc="top"),                  # c0
    Gate("B_F", "MNFB2", "MPFB2"),               # g0
    Col("VSS", "P2", nc="bottom", pc=None),      # c1
    Gate("B_T", "MNFB", "MPFB"),                 # g1
    Col("N4", "VDD", nc=None),                   # c2
    Gate("A_F", "MNFA", None),                   # g2  (NMOS alone)
    Col("N5", "-", nc=None, pc=None),            # c3
    Gate("C_F", "MNFC", None),                   # g3  (NMOS alone)
    Col("X_F", "-", nc="bottom", pc=None),       # c4
    Gate("C_F", "MNFC2", None),                  # g4  (NMOS alone)
    Col("N6", "-", nc="top", pc=None),           # c5
    Gate("A_F", "MNFA2", None),                  # g5  (NMOS alone)
    Col("X_F", "-", nc="bottom", pc=None),       # c6  (X_F climbs here)
    BREAK,
    Col("Y_F", "Y_F"),                           # c7
    Gate("X_F", "MNIF", "MPIF"),                 # g6
    Col("VSS", "VDD"),                           # c8
    Gate("X_T", "MNIT", "MPIT"),                 # g7
    Col("Y_T", "Y_T"),                           # c9
    BREAK,
    Col("X_T", "-", nc="bottom", pc=None),       # c10 (X_T climbs here)
    Gate("B_T", "MNTB", None),                   # g8  (NMOS alone)
    Col("N1", "-", nc="top", pc=None),           # c11
    Gate("C_T", "MNTC", None),                   # g9  (NMOS alone)
    Col("X_T", "-", nc="bottom", pc=None),       # c12
    Gate("C_T", "MNTC2", None),                  # g10 (NMOS alone)
    Col("N3", "-", nc=None, pc=None),            # c13
    Gate("B_T", "MNTB2", None),                  # g11 (NMOS alone)
    Col("N2", "X_T", nc=None),                   # c14
    Gate("A_F", "MNTA2", "MPTA2"),               # g12
    Col("VSS", "P1", nc="bottom", pc=None),      # c15
    Gate("A_T", "MNTA", "MPTA"),                 # g13
    Col("N1", "VDD", nc="top"),                  # c16
]


def _x(r, g_inv, c_in, c_n, s):
    """X of one rail: its two NMOS contacts (c_n, and c_in by the break) joined low, up column
    c_in in Metal1 to the PMOS contacts' height, and the inverter's gate contact beside c_in
    (its poly crosses the output column). s = +1: the inverter right of c_in, -1: left."""
    x = f"X_{r}"
    return [
        Run(x, ("c", c_n), ("c", c_in), X_Y),
        VRun(x, ("c", c_in), X_Y, PC_Y),
        GatePad(x, g_inv, INV_Y, -s * INV_DX),
        Run(x, ("c", c_in), ("g", g_inv, -s * INV_DX), INV_Y),
    ]


WIRING = (_x("F", 6, 6, 4, 1) + _x("T", 7, 10, 12, -1) + [
    # X_F on to its PMOS contact (c0): Metal1 at PC_Y over the NMOS-alone gates to c3, a
    # Metal2 hop over the VDD contact c2, Metal1 on over B_F's PMOS to c0
    Run("X_F", ("c", 3), ("c", 6), PC_Y),
    Strap("X_F", 1, 3, PC_Y),
    Run("X_F", ("c", 0), ("c", 1), PC_Y),
    # X_T on to its PMOS contact (c14), over the NMOS-alone gates
    Run("X_T", ("c", 10), ("c", 14), PC_Y),
    # N6 / N1: over the NMOS diffusion between their top contacts
    Run("N6", ("c", 0), ("c", 5), N_Y),
    Run("N1", ("c", 11), ("c", 16), N_Y),
    # C_F / C_T: a poly bar over the X column between their gates, the contact on it
    PolyBar("C_F", 3, 4, C_Y), GatePad("C_F", 3, C_Y, COL_DX),
    PolyBar("C_T", 9, 10, C_Y), GatePad("C_T", 9, C_Y, COL_DX),
    # A_F: its false gates joined by Metal1, a via on that run at c5 (a via on the g5 contact
    # would come within M1.b of X_F's climb) and on the g12 contact, Metal2 over the PMOS row
    GatePad("A_F", 2, AF_Y, flat=True), GatePad("A_F", 5, AF_Y, -DX),
    Run("A_F", ("g", 2), ("g", 5, -DX), AF_Y),
    GatePad("A_F", 12, AF_Y), VRun("A_F", ("g", 12), AF_LOW, AF_Y),
    Bridge("A_F", ("c", 5), ("g", 12), AF_Y, AF_M2_Y),
    # B_T: a via on each gate contact, Metal2 under the NMOS row
    GatePad("B_T", 1, BT_Y), GatePad("B_T", 8, BT_Y, BT_DX), GatePad("B_T", 11, BT_Y),
    VRun("B_T", ("g", 1), BT_Y, BT_TOP), VRun("B_T", ("g", 8, BT_DX), BT_Y, BT_TOP),
    Bridge("B_T", ("g", 1), ("g", 8, BT_DX), BT_Y, BT_M2_Y, narrow=True),
    Bridge("B_T", ("g", 8, BT_DX), ("g", 11), BT_Y, BT_M2_Y, narrow=True),
    # B_F, A_T: one gate each
    GatePad("B_F", 0, PIN_Y),
    GatePad("A_T", 13, PIN_Y),
])
