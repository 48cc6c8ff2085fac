"""Layout script of asdd_fasum_1 (ASDDL dual-rail full-adder sum, Y = A ^ B ^ C): two XOR2 stages
in one strip (docs/layout_plans.md), laid by asdlib.layout.planned_strip. Stage W (c0..c11,
g0..g9) is asdd_xor2_1's plan on A, B with its outputs W_T / W_F inside the cell; stage Y
(c12..c22, g10..g19) has the same networks on W (A's place) and C (B's place) in a strip of its
own with no break: each rail's 4-cycle as in the XOR2, but each precharge PMOS on the gate of its
input that lets a pair share one column (P3 at c19, P4 at c15) and leaves the middle column c17
with no PMOS, so the PMOS row needs no break. One break between the stages. Device sizes come
from sizing/asdc.csv; nets follow cells/asdd_fasum_1/asdd_fasum_1.sch.
What stage W changes of the XOR2's wiring: A_T leaves its Metal2 bridge (the space under the
NMOS row is W_T's) for a Metal1 run at y = 2.69 above B_T's, and the X stubs down from the PMOS
contacts make way for it (Metal1 area beside the jumper landings instead).
Stage Y: X_T over the NMOS row to c18 and up a jumper; X_F over the NMOS row to c19, then Metal2
up and over the PMOS contacts (y = 3.24) to its PMOS contact at c16; W_F, C_T, C_F on Metal1 runs
at 1.67, 2.01, 2.35; C_T and C_F each with a Metal1 flag for their pin access.
W: W_T leaves stage W's left output column (c0) by Via1 down to Metal2 along y = 0.46 under both
stages, up to stage Y's W_T gates (g14, g17). W_F leaves stage W's right output column (c11) by
Via1 at 2.05 down to Metal2 along 0.88 (over W_T's) under the break, up to g11's contact, then on
Metal1 (1.67) to g16.
Writes build/gds/asdd_fasum_1.gds."""
import re

from asdlib.layout import plan_of
from asdlib.layout.planned_strip import BREAK, Bridge, Col, Gate, GatePad, Jumper, Run, Stub, VRun, stage

FAMILY = "planned_strip"
WIDTH_SITES = 25      # 20 gates and 2 breaks (stage W's PMOS break, the one between the stages):
                      # 11.73 um of Activ and edge margins; every pin reaches both routing grids
                      # with the strip at x = 0.105 .. 0.175 of the 0.27 um slack

XOR = plan_of("asdd_xor2_1")
T1, T2, T3 = XOR.BF_Y, XOR.AF_Y, XOR.BT_Y   # the XOR2's input runs (1.67, 2.01, 2.35; M1.b apart)
AT_Y = 2.69           # stage W's A_T run: M1.b over B_T's run (2.35) and under the PMOS contacts
STRIP_TOP = 2.60      # an inner output column: its NMOS stub joined up to its PMOS contacts
WT_VIA_Y = 0.70       # W_T's Via1 on c0 (Metal1 above the inverter's NMOS contact)
WT_M2_Y = 0.46        # W_T's Metal2 under the NMOS rows: M2.b over the Metal2 landing the flow's
                      # power grid puts on the VSS rail (M2_BAND from 0.355), under X's jumpers
                      # (from 0.995) and M2.b under W_F's
WF_M2_Y = 0.88        # W_F's Metal2 under the break: M2.b over W_T's
WF_VIA_Y = 2.05       # W_F's Via1 on c11: M1.b over X_WF's inverter contact (top 1.73)
WF_PAD_Y = 2.12       # W_F's contact on g11: Gat.b over X_T's inverter contact (1.60), M1.b under
                      # the inverter's VDD contacts at c13 (from 2.42)
WT_PAD_Y = 2.72       # W_T's contact on g14 (an NMOS-alone gate) and its Via1: M1.b over C_F's
                      # run (2.35), M2.b under X_F's Via1 at c16
WT_DX = 0.16          # W_T's Via1 right of g17: M2.b to X_F's Metal2 leg at c19
XT_TOP = 2.78         # X_T's jumper ends on the stub down from its PMOS contact (c18): M1.b over
                      # C_F's run, M2.b under X_F's strap
XF_TOP = 3.24         # X_F's Metal2 strap over the PMOS contacts and its Via1 at c16: M2.b over
                      # X_T's jumper and W_T's Via1 at g14, inside M2_BAND (3.425)
CT_PAD_Y = 2.04       # C_T's contact on g18: Gat.b over X_F's inverter contact (1.60)
FLAG_Y = (2.465, 2.545)   # Metal1 runs that make C_T's and C_F's access flags reach 2.625: a Via1
                          # landing on both grid rows 2.40 and 2.52


def _dev_w(name):
    """Stage W's devices: the XOR2's with the rail tag W (MNTA -> MNWTA, MNIT -> MNIWT)."""
    return re.sub(r"^M([NP])(I?)([TF])", r"M\1\2W\3", name)


def _w_drop(w):
    """The XOR2's A_T wiring but its g1 contact (bridge, g7 contact, stubs) and X's PMOS stubs:
    stage W lays its own."""
    return (w.net == "A_T" and not (isinstance(w, GatePad) and w.gate == 1)
            or isinstance(w, Stub) and w.row == "p")


S_W, W_W = stage(XOR, {"Y_T": "W_T", "Y_F": "W_F", "X_T": "X_WT", "X_F": "X_WF"}, _dev_w, 0, 0,
                 drop=_w_drop)

S_Y = [
    Col("Y_T", "Y_T"),                           # c12
    Gate("X_T", "MNIT", "MPIT"),                 # g10
    Col("VSS", "VDD", nc="bottom"),              # c13
    Gate("W_F", "MNTW2", None),                  # g11  (NMOS alone)
    Col("N6", "VDD", nc=None),                   # c14
    Gate("C_T", "MNTC2", "MPFC"),                # g12
    Col("X_T", "P4", pc=None),                   # c15
    Gate("C_F", "MNTC", "MPFC2"),                # g13
    Col("N5", "X_F", nc=None),                   # c16
    Gate("W_T", "MNTW", None),                   # g14  (NMOS alone)
    Col("VSS", "-", nc="bottom", pc=None),       # c17  (no PMOS diffusion)
    Gate("C_F", "MNFC2", None),                  # g15  (NMOS alone)
    Col("N8", "X_T", nc=None),                   # c18
    Gate("W_F", "MNFW2", "MPTW2"),               # g16
    Col("X_F", "P3", pc=None),                   # c19
    Gate("W_T", "MNFW", "MPTW"),                 # g17
    Col("N7", "VDD", nc=None),                   # c20
    Gate("C_T", "MNFC", None),                   # g18  (NMOS alone)
    Col("VSS", "VDD", nc="bottom", pc="top"),    # c21  (one VDD contact: room for C_T's flag)
    Gate("X_F", "MNIF", "MPIF"),                 # g19
    Col("Y_F", "Y_F"),                           # c22
]

STRIP = S_W + [BREAK] + S_Y

W_Y = [
    # X_T: over the NMOS row through its NMOS contact (c15) to c18, up a jumper to the stub down
    # from its PMOS contact
    GatePad("X_T", 10, XOR.INV_Y, XOR.INV_DX),
    VRun("X_T", ("g", 10, XOR.INV_DX), XOR.X_Y, XOR.INV_Y),
    Run("X_T", ("g", 10, XOR.INV_DX), ("c", 18), XOR.X_Y),
    Stub("X_T", 15, "n", XOR.X_Y),
    Jumper("X_T", 18, XOR.X_Y, XT_TOP, narrow=True), Stub("X_T", 18, "p", XT_TOP),
    # X_F: over the NMOS row to its NMOS contact (c19), Metal2 up and over the PMOS contacts to
    # c16, whose Metal1 widens left and right for M1.d
    GatePad("X_F", 19, XOR.INV_Y, -XOR.INV_DX),
    VRun("X_F", ("g", 19, -XOR.INV_DX), XOR.X_Y, XOR.INV_Y),
    Run("X_F", ("g", 19, -XOR.INV_DX), ("c", 19), XOR.X_Y),
    Stub("X_F", 19, "n", XOR.X_Y),
    Bridge("X_F", ("c", 19), ("c", 16), XOR.X_Y, XF_TOP, y1=XF_TOP),
    Run("X_F", ("g", 13, 0.075), ("g", 14, -0.075), XF_TOP),
    # W_T: Metal2 under both NMOS rows from stage W's c0 up to g14's contact (its Metal1 widened
    # right for M1.d) and to a Via1 right of g17's contact (its Metal1 down to 1.48 for M1.d)
    GatePad("W_T", 14, WT_PAD_Y, flat=True), Run("W_T", ("g", 14), ("g", 14, 0.3), WT_PAD_Y),
    GatePad("W_T", 17, XOR.A_Y), Run("W_T", ("g", 17), ("g", 17, WT_DX), XOR.A_Y),
    VRun("W_T", ("g", 17, WT_DX), 1.48, XOR.A_Y),
    Bridge("W_T", ("c", 0), ("g", 17, WT_DX), WT_VIA_Y, WT_M2_Y, y1=XOR.A_Y),
    Bridge("W_T", ("g", 14), ("g", 14), WT_PAD_Y, WT_M2_Y),
    # W_F: Metal2 under the break from stage W's c11 up to g11's contact, then Metal1 (T1) to g16
    Stub("W_F", 11, "n", STRIP_TOP),
    Bridge("W_F", ("c", 11), ("g", 11), WF_VIA_Y, WF_M2_Y, y1=WF_PAD_Y),
    GatePad("W_F", 11, WF_PAD_Y), VRun("W_F", ("g", 11), T1, WF_PAD_Y),
    GatePad("W_F", 16, T1, flat=True), Run("W_F", ("g", 11), ("g", 16), T1),
    # C_T on T2; its flag between g17 and g18 reaches up to 2.625 (M2.b of its Via1 landings to
    # X_F's leg at c19, M1.b to Y_F's strip and over W_T's contact at g17)
    GatePad("C_T", 12, T2, flat=True), GatePad("C_T", 18, CT_PAD_Y, flat=True),
    Run("C_T", ("g", 12), ("g", 18), T2),
] + [Run("C_T", ("g", 17, 0.09), ("g", 18, 0.425), y) for y in (T2, 2.17, 2.33) + FLAG_Y] + [
    # C_F on T3; its flag over g12 reaches up to 2.625 (M1.b to W_F's contact at g11, to W_T's at
    # g14, and over C_T's contact at g12)
    GatePad("C_F", 13, T3, flat=True), GatePad("C_F", 15, T3, flat=True),
    Run("C_F", ("g", 13), ("g", 15), T3),
] + [Run("C_F", ("g", 12, -0.07), ("g", 13, 0.05), y) for y in (T3,) + FLAG_Y]

WIRING = W_W + W_Y + [
    # stage W: A_T on Metal1 above B_T's run, from g1's contact to g7's (0.085 off towards g6:
    # Gat.b to B_T's contact on g8)
    VRun("A_T", ("g", 1), XOR.A1_Y, AT_Y),
    GatePad("A_T", 7, AT_Y, -XOR.SIDE_DX, flat=True),
    Run("A_T", ("g", 1), ("g", 7, -XOR.SIDE_DX), AT_Y),
    # stage W: X's PMOS contacts widened up and sideways for M1.d (M1.b to P1's / P2's contacts),
    # instead of the XOR2's stubs down across A_T's run
    VRun("X_WT", ("c", 5), XOR.PC_Y, 3.29), Run("X_WT", ("g", 4, 0.09), ("c", 5), XOR.PC_Y),
    VRun("X_WF", ("c", 6), XOR.PC_Y, 3.29), Run("X_WF", ("g", 5, -0.09), ("c", 6), XOR.PC_Y),
    # W_T, W_F: stage W's output columns, NMOS contact joined up to the PMOS contacts
    Stub("W_T", 0, "n", STRIP_TOP),
]
