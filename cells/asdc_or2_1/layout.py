"""Layout script of asdc_or2_1 (ASD-CMOS dual-rail OR2): its stage plan for the two-stage
dual-rail generator. Device sizes come from sizing/asdc.csv; nets follow
cells/asdc_or2_1/asdc_or2_1.sch. Writes build/gds/asdc_or2_1.gds."""
from asdlib.layout.dualrail_static import Gate, Stage

WIDTH_SITES = 9
STAGES = [
    # Y_T = A_T | B_T: X_T = NOR(A_T, B_T), parallel NMOS, series PMOS
    Stage(out="Y_T", x="X_T", inv=Gate("X_T", "MNIT", "MPIT"),
          gates=(Gate("A_T", "MNTA", "MPTA"), Gate("B_T", "MNTB", "MPTB")),
          ncols=("Y_T", "VSS", "X_T", "VSS"), pcols=("Y_T", "VDD", "P1", "X_T")),
    # Y_F = A_F & B_F: X_F = NAND(A_F, B_F), series NMOS, parallel PMOS
    Stage(out="Y_F", x="X_F", inv=Gate("X_F", "MNIF", "MPIF"),
          gates=(Gate("A_F", "MNFA", "MPFA"), Gate("B_F", "MNFB", "MPFB")),
          ncols=("Y_F", "VSS", "N1", "X_F"), pcols=("Y_F", "VDD", "X_F", "VDD")),
]
