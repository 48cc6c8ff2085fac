"""Layout script of asdc_buf_1 (ASD-CMOS dual-rail buffer): its stage plan for the two-stage
dual-rail generator, one inverter into the output inverter per rail. Device sizes come from
sizing/asdc.csv; nets follow cells/asdc_buf_1/asdc_buf_1.sch. Writes build/gds/asdc_buf_1.gds."""
from asdlib.layout.dualrail_static import Gate, Stage

WIDTH_SITES = 7
STAGES = [
    Stage(out="Y_T", x="X_T", inv=Gate("X_T", "MNIT", "MPIT"), gates=(Gate("A_T", "MNTA", "MPTA"),),
          ncols=("Y_T", "VSS", "X_T"), pcols=("Y_T", "VDD", "X_T")),
    Stage(out="Y_F", x="X_F", inv=Gate("X_F", "MNIF", "MPIF"), gates=(Gate("A_F", "MNFA", "MPFA"),),
          ncols=("Y_F", "VSS", "X_F"), pcols=("Y_F", "VDD", "X_F")),
]
