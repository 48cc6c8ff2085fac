"""Layout script of dcvs_xor2_1 (DCVS-domino dual-rail XOR2, the baseline the paper compares
against: per rail the BDD NMOS network of asdc_xor2_1 on a clocked NMOS foot, a clocked
precharge PMOS, the output inverter): the hand-worked strip plan of docs/layout_plans.md, laid
by asdlib.layout.planned_strip. Device sizes come from sizing/asdc.csv; nets follow
cells/dcvs_xor2_1/dcvs_xor2_1.sch. Columns c0..c13, gates g0..g11 (plan order); the eight
network gates g2..g9 gate an NMOS alone (no PMOS network), nested about the middle break as in
asdc_xor2_1: A_F's two gates meet there (a poly bar), B_F crosses on a Metal2 bridge under the
NMOS row, A_T, CLK and B_T on Metal1 runs stacked in the empty PMOS row's height.
Writes build/gds/dcvs_xor2_1.gds."""
from asdlib.layout.planned_strip import BREAK, Bridge, Col, Gate, GatePad, Jumper, PolyBar, Run, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 15      # 12 gates and 1 break: 6.93 um of Activ, 7.14 with the edge margins

X_Y = 1.14      # X's run over the NMOS diffusion, from its NMOS contact to its inverter
X_PAD_Y = 1.60  # the inverters' gate contacts: above the 0.90 um foot's diffusion (Cnt.e)
K_Y = 0.63      # the foot nodes' two NMOS contacts joined low, under X's top contact
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact (the X jumpers land there)
PAD_DX = 0.085  # the inverters' gate contacts off their lines, away from the output strips
LOW_Y = 1.68    # B_F's gate contacts (Via1 to its bridge) and A_F's bar and contact
BF_M2_Y = 0.65  # B_F's Metal2 run under the NMOS row
AT_Y = 2.10     # A_T's run and gate contacts
CLK_Y = 2.50    # CLK's run and gate contacts (between the X jumpers' Metal1 landings)
CLK_DX = 0.03   # CLK's contacts off their lines, away from the inverters' 0.90 um PMOS
                # diffusion (Cnt.e, Gat.d)
BT_Y = 2.94     # B_T's run and gate contacts, the top of the stack (under VDD by M1.b)
AF_DX = 0.51    # A_F's contact off g5: midway to g6 across the middle break

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    Gate("CLK", "MNKT", "MPCT"),                 # g1
    Col("K_T", "X_T", nc="bottom"),              # c2
    Gate("A_T", "MNTA", None),                   # g2
    Col("N1", "-", nc=None, pc=None),            # c3
    Gate("B_F", "MNTB", None),                   # g3
    Col("X_T", "-", nc="top", pc=None),          # c4
    Gate("B_T", "MNTB2", None),                  # g4
    Col("N2", "-", nc=None, pc=None),            # c5
    Gate("A_F", "MNTA2", None),                  # g5
    Col("K_T", "-", nc="bottom", pc=None),       # c6
    BREAK,
    Col("K_F", "-", nc="bottom", pc=None),       # c7
    Gate("A_F", "MNFA2", None),                  # g6
    Col("N4", "-", nc=None, pc=None),            # c8
    Gate("B_F", "MNFB2", None),                  # g7
    Col("X_F", "-", nc="top", pc=None),          # c9
    Gate("B_T", "MNFB", None),                   # g8
    Col("N3", "-", nc=None, pc=None),            # c10
    Gate("A_T", "MNFA", None),                   # g9
    Col("K_F", "X_F", nc="bottom"),              # c11
    Gate("CLK", "MNKF", "MPCF"),                 # g10
    Col("VSS", "VDD", nc="bottom"),              # c12
    Gate("X_F", "MNIF", "MPIF"),                 # g11
    Col("Y_F", "Y_F"),                           # c13
]

WIRING = [
    # X: NMOS contact over the NMOS diffusion to its inverter; PMOS contact down a Metal2
    # jumper to that run, so the stacked runs cross the channel
    Run("X_T", ("c", 4), ("g", 0, PAD_DX), X_Y),
    VRun("X_T", ("g", 0, PAD_DX), X_Y, X_PAD_Y), GatePad("X_T", 0, X_PAD_Y, PAD_DX),
    Jumper("X_T", 2, X_Y, PC_Y),
    Run("X_F", ("c", 9), ("g", 11, -PAD_DX), X_Y),
    VRun("X_F", ("g", 11, -PAD_DX), X_Y, X_PAD_Y), GatePad("X_F", 11, X_PAD_Y, -PAD_DX),
    Jumper("X_F", 11, X_Y, PC_Y),
    # the foot nodes: two contacts each, joined low
    Run("K_T", ("c", 2), ("c", 6), K_Y),
    Run("K_F", ("c", 7), ("c", 11), K_Y),
    # inputs: A_F's gates meet in the middle (poly bar); B_F under the NMOS row on Metal2
    PolyBar("A_F", 5, 6, LOW_Y), GatePad("A_F", 5, LOW_Y, AF_DX, flat=True),
    GatePad("B_F", 3, LOW_Y), GatePad("B_F", 7, LOW_Y),
    Bridge("B_F", ("g", 3), ("g", 7), LOW_Y, BF_M2_Y),
    Run("B_F", ("g", 3), ("g", 5, -0.06), LOW_Y),     # its pin reaches past its bridge's leg
    Run("B_F", ("g", 7), ("g", 6, 0.06), LOW_Y),      # (and M1.d's area at the other)
    GatePad("A_T", 2, AT_Y), GatePad("A_T", 9, AT_Y), Run("A_T", ("g", 2), ("g", 9), AT_Y),
    GatePad("CLK", 1, CLK_Y, CLK_DX), GatePad("CLK", 10, CLK_Y, -CLK_DX),
    Run("CLK", ("g", 1, CLK_DX), ("g", 10, -CLK_DX), CLK_Y),
    GatePad("B_T", 4, BT_Y), GatePad("B_T", 8, BT_Y), Run("B_T", ("g", 4), ("g", 8), BT_Y),
]
