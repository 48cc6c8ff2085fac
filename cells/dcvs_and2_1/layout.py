"""Layout script of dcvs_and2_1 (DCVS-domino dual-rail AND2, the baseline the paper compares
against: per rail the BDD NMOS network on a clocked NMOS foot, a clocked precharge PMOS, the
output inverter): the hand-worked strip plan of docs/layout_plans.md, laid by
asdlib.layout.planned_strip. Device sizes come from sizing/asdc.csv; nets follow
cells/dcvs_and2_1/dcvs_and2_1.sch. Columns c0..c9, gates g0..g7 (plan order); the four network
gates g2..g5 gate an NMOS alone (no PMOS network). Writes build/gds/dcvs_and2_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, Jumper, Run, Stub, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 11      # 8 gates and 1 break: 4.89 um of Activ and edge margins

X_Y = 1.14      # X's run over the NMOS diffusion, from its NMOS contact to its inverter
X_PAD_Y = 1.60  # the inverters' gate contacts: above the 0.90 um foot's diffusion (Cnt.e)
K_Y = 0.63      # the false rail's foot node: its two NMOS contacts joined low
PC_Y = 3.15     # centre of a 0.30 um PMOS device's contact (the X jumpers land there)
CLK_Y = 1.68    # the two CLK gates joined by one Metal1 run low across the channel
IN_Y = (2.30, 2.90)   # input gate contacts above it, staggered (A at the first, B at the
                      # second): the network gates' lines run up to them (no PMOS there)
PAD_DX = 0.085  # the inverters' gate contacts off their lines, away from the output strips;
                # CLK's towards the network (Gat.b to the inverter's contact)

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    Gate("CLK", "MNKT", "MPCT"),                 # g1
    Col("K_T", "X_T", nc=None),                  # c2
    Gate("A_T", "MNTA", None),                   # g2
    Col("N1", "-", nc=None, pc=None),            # c3
    Gate("B_T", "MNTB", None),                   # g3
    Col("X_T", "-", pc=None),                    # c4
    BREAK,
    Col("K_F", "-", nc="bottom", pc=None),       # c5
    Gate("B_F", "MNFB", None),                   # g4
    Col("X_F", "-", nc="top", pc=None),          # c6
    Gate("A_F", "MNFA", None),                   # g5
    Col("K_F", "X_F", nc="bottom"),              # c7
    Gate("CLK", "MNKF", "MPCF"),                 # g6
    Col("VSS", "VDD", nc="bottom"),              # c8
    Gate("X_F", "MNIF", "MPIF"),                 # g7
    Col("Y_F", "Y_F"),                           # c9
]

WIRING = [
    # X_T: NMOS contact (c4) over the NMOS diffusion to its inverter; PMOS contact (c2) down a
    # Metal2 jumper, so CLK's run and the inputs cross the channel
    Run("X_T", ("c", 4), ("g", 0, PAD_DX), X_Y),
    VRun("X_T", ("g", 0, PAD_DX), X_Y, X_PAD_Y), GatePad("X_T", 0, X_PAD_Y, PAD_DX),
    Jumper("X_T", 2, X_Y, PC_Y),
    # X_F likewise (NMOS contact c6 at the row top, PMOS contact c7); K_F low under it
    Run("X_F", ("c", 6), ("g", 7, -PAD_DX), X_Y),
    VRun("X_F", ("g", 7, -PAD_DX), X_Y, X_PAD_Y), GatePad("X_F", 7, X_PAD_Y, -PAD_DX),
    Jumper("X_F", 7, X_Y, PC_Y),
    Run("K_F", ("c", 5), ("c", 7), K_Y),
    # CLK: both gates, one run
    GatePad("CLK", 1, CLK_Y, PAD_DX), GatePad("CLK", 6, CLK_Y, -PAD_DX),
    Run("CLK", ("g", 1, PAD_DX), ("g", 6, -PAD_DX), CLK_Y),
    # inputs
    GatePad("A_T", 2, IN_Y[0]), GatePad("B_T", 3, IN_Y[1]),
    GatePad("B_F", 4, IN_Y[1]), GatePad("A_F", 5, IN_Y[0]),
]
