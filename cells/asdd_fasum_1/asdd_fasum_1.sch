v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPWTA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -230 70 -230 {lab=VDD}
C {devices/lab_pin.sym} 70 -230 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -170 70 -170 {lab=P1}
C {devices/lab_pin.sym} 70 -170 2 0 {name=l2 sig_type=std_logic lab=P1}
N 20 -200 70 -200 {lab=VDD}
C {devices/lab_pin.sym} 70 -200 2 0 {name=l3 sig_type=std_logic lab=VDD}
N -20 -200 -60 -200 {lab=A_T}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l4 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPWTA2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 -230 310 -230 {lab=P1}
C {devices/lab_pin.sym} 310 -230 2 0 {name=l5 sig_type=std_logic lab=P1}
N 260 -170 310 -170 {lab=X_WT}
C {devices/lab_pin.sym} 310 -170 2 0 {name=l6 sig_type=std_logic lab=X_WT}
N 260 -200 310 -200 {lab=VDD}
C {devices/lab_pin.sym} 310 -200 2 0 {name=l7 sig_type=std_logic lab=VDD}
N 220 -200 180 -200 {lab=A_F}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MPIWT
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 -230 550 -230 {lab=VDD}
C {devices/lab_pin.sym} 550 -230 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 500 -170 550 -170 {lab=W_T}
C {devices/lab_pin.sym} 550 -170 2 0 {name=l10 sig_type=std_logic lab=W_T}
N 500 -200 550 -200 {lab=VDD}
C {devices/lab_pin.sym} 550 -200 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 460 -200 420 -200 {lab=X_WT}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=X_WT}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MPWFB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -230 790 -230 {lab=VDD}
C {devices/lab_pin.sym} 790 -230 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 740 -170 790 -170 {lab=P2}
C {devices/lab_pin.sym} 790 -170 2 0 {name=l14 sig_type=std_logic lab=P2}
N 740 -200 790 -200 {lab=VDD}
C {devices/lab_pin.sym} 790 -200 2 0 {name=l15 sig_type=std_logic lab=VDD}
N 700 -200 660 -200 {lab=B_T}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l16 sig_type=std_logic lab=B_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MPWFB2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 -230 1030 -230 {lab=P2}
C {devices/lab_pin.sym} 1030 -230 2 0 {name=l17 sig_type=std_logic lab=P2}
N 980 -170 1030 -170 {lab=X_WF}
C {devices/lab_pin.sym} 1030 -170 2 0 {name=l18 sig_type=std_logic lab=X_WF}
N 980 -200 1030 -200 {lab=VDD}
C {devices/lab_pin.sym} 1030 -200 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 940 -200 900 -200 {lab=B_F}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l20 sig_type=std_logic lab=B_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPIWF
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -230 1270 -230 {lab=VDD}
C {devices/lab_pin.sym} 1270 -230 2 0 {name=l21 sig_type=std_logic lab=VDD}
N 1220 -170 1270 -170 {lab=W_F}
C {devices/lab_pin.sym} 1270 -170 2 0 {name=l22 sig_type=std_logic lab=W_F}
N 1220 -200 1270 -200 {lab=VDD}
C {devices/lab_pin.sym} 1270 -200 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 1180 -200 1140 -200 {lab=X_WF}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l24 sig_type=std_logic lab=X_WF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=MPTW
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 -230 1510 -230 {lab=VDD}
C {devices/lab_pin.sym} 1510 -230 2 0 {name=l25 sig_type=std_logic lab=VDD}
N 1460 -170 1510 -170 {lab=P3}
C {devices/lab_pin.sym} 1510 -170 2 0 {name=l26 sig_type=std_logic lab=P3}
N 1460 -200 1510 -200 {lab=VDD}
C {devices/lab_pin.sym} 1510 -200 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 1420 -200 1380 -200 {lab=W_T}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l28 sig_type=std_logic lab=W_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MPTW2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1700 -230 1750 -230 {lab=P3}
C {devices/lab_pin.sym} 1750 -230 2 0 {name=l29 sig_type=std_logic lab=P3}
N 1700 -170 1750 -170 {lab=X_T}
C {devices/lab_pin.sym} 1750 -170 2 0 {name=l30 sig_type=std_logic lab=X_T}
N 1700 -200 1750 -200 {lab=VDD}
C {devices/lab_pin.sym} 1750 -200 2 0 {name=l31 sig_type=std_logic lab=VDD}
N 1660 -200 1620 -200 {lab=W_F}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l32 sig_type=std_logic lab=W_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -200 0 0 {name=MPIT
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1940 -230 1990 -230 {lab=VDD}
C {devices/lab_pin.sym} 1990 -230 2 0 {name=l33 sig_type=std_logic lab=VDD}
N 1940 -170 1990 -170 {lab=Y_T}
C {devices/lab_pin.sym} 1990 -170 2 0 {name=l34 sig_type=std_logic lab=Y_T}
N 1940 -200 1990 -200 {lab=VDD}
C {devices/lab_pin.sym} 1990 -200 2 0 {name=l35 sig_type=std_logic lab=VDD}
N 1900 -200 1860 -200 {lab=X_T}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l36 sig_type=std_logic lab=X_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -200 0 0 {name=MPFC
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 -230 2230 -230 {lab=VDD}
C {devices/lab_pin.sym} 2230 -230 2 0 {name=l37 sig_type=std_logic lab=VDD}
N 2180 -170 2230 -170 {lab=P4}
C {devices/lab_pin.sym} 2230 -170 2 0 {name=l38 sig_type=std_logic lab=P4}
N 2180 -200 2230 -200 {lab=VDD}
C {devices/lab_pin.sym} 2230 -200 2 0 {name=l39 sig_type=std_logic lab=VDD}
N 2140 -200 2100 -200 {lab=C_T}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l40 sig_type=std_logic lab=C_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPFC2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -230 2470 -230 {lab=P4}
C {devices/lab_pin.sym} 2470 -230 2 0 {name=l41 sig_type=std_logic lab=P4}
N 2420 -170 2470 -170 {lab=X_F}
C {devices/lab_pin.sym} 2470 -170 2 0 {name=l42 sig_type=std_logic lab=X_F}
N 2420 -200 2470 -200 {lab=VDD}
C {devices/lab_pin.sym} 2470 -200 2 0 {name=l43 sig_type=std_logic lab=VDD}
N 2380 -200 2340 -200 {lab=C_F}
C {devices/lab_pin.sym} 2340 -200 0 0 {name=l44 sig_type=std_logic lab=C_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -200 0 0 {name=MPIF
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2660 -230 2710 -230 {lab=VDD}
C {devices/lab_pin.sym} 2710 -230 2 0 {name=l45 sig_type=std_logic lab=VDD}
N 2660 -170 2710 -170 {lab=Y_F}
C {devices/lab_pin.sym} 2710 -170 2 0 {name=l46 sig_type=std_logic lab=Y_F}
N 2660 -200 2710 -200 {lab=VDD}
C {devices/lab_pin.sym} 2710 -200 2 0 {name=l47 sig_type=std_logic lab=VDD}
N 2620 -200 2580 -200 {lab=X_F}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l48 sig_type=std_logic lab=X_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNWTA
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 70 170 {lab=N1}
C {devices/lab_pin.sym} 70 170 2 0 {name=l49 sig_type=std_logic lab=N1}
N 20 230 70 230 {lab=VSS}
C {devices/lab_pin.sym} 70 230 2 0 {name=l50 sig_type=std_logic lab=VSS}
N 20 200 70 200 {lab=VSS}
C {devices/lab_pin.sym} 70 200 2 0 {name=l51 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=A_T}
C {devices/lab_pin.sym} -60 200 0 0 {name=l52 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNWTB
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 170 310 170 {lab=X_WT}
C {devices/lab_pin.sym} 310 170 2 0 {name=l53 sig_type=std_logic lab=X_WT}
N 260 230 310 230 {lab=N1}
C {devices/lab_pin.sym} 310 230 2 0 {name=l54 sig_type=std_logic lab=N1}
N 260 200 310 200 {lab=VSS}
C {devices/lab_pin.sym} 310 200 2 0 {name=l55 sig_type=std_logic lab=VSS}
N 220 200 180 200 {lab=B_F}
C {devices/lab_pin.sym} 180 200 0 0 {name=l56 sig_type=std_logic lab=B_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MNWTA2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 170 550 170 {lab=N2}
C {devices/lab_pin.sym} 550 170 2 0 {name=l57 sig_type=std_logic lab=N2}
N 500 230 550 230 {lab=VSS}
C {devices/lab_pin.sym} 550 230 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 500 200 550 200 {lab=VSS}
C {devices/lab_pin.sym} 550 200 2 0 {name=l59 sig_type=std_logic lab=VSS}
N 460 200 420 200 {lab=A_F}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNWTB2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 170 790 170 {lab=X_WT}
C {devices/lab_pin.sym} 790 170 2 0 {name=l61 sig_type=std_logic lab=X_WT}
N 740 230 790 230 {lab=N2}
C {devices/lab_pin.sym} 790 230 2 0 {name=l62 sig_type=std_logic lab=N2}
N 740 200 790 200 {lab=VSS}
C {devices/lab_pin.sym} 790 200 2 0 {name=l63 sig_type=std_logic lab=VSS}
N 700 200 660 200 {lab=B_T}
C {devices/lab_pin.sym} 660 200 0 0 {name=l64 sig_type=std_logic lab=B_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNIWT
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 170 1030 170 {lab=W_T}
C {devices/lab_pin.sym} 1030 170 2 0 {name=l65 sig_type=std_logic lab=W_T}
N 980 230 1030 230 {lab=VSS}
C {devices/lab_pin.sym} 1030 230 2 0 {name=l66 sig_type=std_logic lab=VSS}
N 980 200 1030 200 {lab=VSS}
C {devices/lab_pin.sym} 1030 200 2 0 {name=l67 sig_type=std_logic lab=VSS}
N 940 200 900 200 {lab=X_WT}
C {devices/lab_pin.sym} 900 200 0 0 {name=l68 sig_type=std_logic lab=X_WT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNWFB
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 170 1270 170 {lab=N3}
C {devices/lab_pin.sym} 1270 170 2 0 {name=l69 sig_type=std_logic lab=N3}
N 1220 230 1270 230 {lab=VSS}
C {devices/lab_pin.sym} 1270 230 2 0 {name=l70 sig_type=std_logic lab=VSS}
N 1220 200 1270 200 {lab=VSS}
C {devices/lab_pin.sym} 1270 200 2 0 {name=l71 sig_type=std_logic lab=VSS}
N 1180 200 1140 200 {lab=B_T}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l72 sig_type=std_logic lab=B_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNWFA
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 170 1510 170 {lab=X_WF}
C {devices/lab_pin.sym} 1510 170 2 0 {name=l73 sig_type=std_logic lab=X_WF}
N 1460 230 1510 230 {lab=N3}
C {devices/lab_pin.sym} 1510 230 2 0 {name=l74 sig_type=std_logic lab=N3}
N 1460 200 1510 200 {lab=VSS}
C {devices/lab_pin.sym} 1510 200 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 1420 200 1380 200 {lab=A_T}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l76 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MNWFB2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 170 1750 170 {lab=N4}
C {devices/lab_pin.sym} 1750 170 2 0 {name=l77 sig_type=std_logic lab=N4}
N 1700 230 1750 230 {lab=VSS}
C {devices/lab_pin.sym} 1750 230 2 0 {name=l78 sig_type=std_logic lab=VSS}
N 1700 200 1750 200 {lab=VSS}
C {devices/lab_pin.sym} 1750 200 2 0 {name=l79 sig_type=std_logic lab=VSS}
N 1660 200 1620 200 {lab=B_F}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l80 sig_type=std_logic lab=B_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNWFA2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1940 170 1990 170 {lab=X_WF}
C {devices/lab_pin.sym} 1990 170 2 0 {name=l81 sig_type=std_logic lab=X_WF}
N 1940 230 1990 230 {lab=N4}
C {devices/lab_pin.sym} 1990 230 2 0 {name=l82 sig_type=std_logic lab=N4}
N 1940 200 1990 200 {lab=VSS}
C {devices/lab_pin.sym} 1990 200 2 0 {name=l83 sig_type=std_logic lab=VSS}
N 1900 200 1860 200 {lab=A_F}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l84 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MNIWF
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 170 2230 170 {lab=W_F}
C {devices/lab_pin.sym} 2230 170 2 0 {name=l85 sig_type=std_logic lab=W_F}
N 2180 230 2230 230 {lab=VSS}
C {devices/lab_pin.sym} 2230 230 2 0 {name=l86 sig_type=std_logic lab=VSS}
N 2180 200 2230 200 {lab=VSS}
C {devices/lab_pin.sym} 2230 200 2 0 {name=l87 sig_type=std_logic lab=VSS}
N 2140 200 2100 200 {lab=X_WF}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l88 sig_type=std_logic lab=X_WF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNTW
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 170 2470 170 {lab=N5}
C {devices/lab_pin.sym} 2470 170 2 0 {name=l89 sig_type=std_logic lab=N5}
N 2420 230 2470 230 {lab=VSS}
C {devices/lab_pin.sym} 2470 230 2 0 {name=l90 sig_type=std_logic lab=VSS}
N 2420 200 2470 200 {lab=VSS}
C {devices/lab_pin.sym} 2470 200 2 0 {name=l91 sig_type=std_logic lab=VSS}
N 2380 200 2340 200 {lab=W_T}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l92 sig_type=std_logic lab=W_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 200 0 0 {name=MNTC
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2660 170 2710 170 {lab=X_T}
C {devices/lab_pin.sym} 2710 170 2 0 {name=l93 sig_type=std_logic lab=X_T}
N 2660 230 2710 230 {lab=N5}
C {devices/lab_pin.sym} 2710 230 2 0 {name=l94 sig_type=std_logic lab=N5}
N 2660 200 2710 200 {lab=VSS}
C {devices/lab_pin.sym} 2710 200 2 0 {name=l95 sig_type=std_logic lab=VSS}
N 2620 200 2580 200 {lab=C_F}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l96 sig_type=std_logic lab=C_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=MNTW2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 170 2950 170 {lab=N6}
C {devices/lab_pin.sym} 2950 170 2 0 {name=l97 sig_type=std_logic lab=N6}
N 2900 230 2950 230 {lab=VSS}
C {devices/lab_pin.sym} 2950 230 2 0 {name=l98 sig_type=std_logic lab=VSS}
N 2900 200 2950 200 {lab=VSS}
C {devices/lab_pin.sym} 2950 200 2 0 {name=l99 sig_type=std_logic lab=VSS}
N 2860 200 2820 200 {lab=W_F}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l100 sig_type=std_logic lab=W_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 200 0 0 {name=MNTC2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3140 170 3190 170 {lab=X_T}
C {devices/lab_pin.sym} 3190 170 2 0 {name=l101 sig_type=std_logic lab=X_T}
N 3140 230 3190 230 {lab=N6}
C {devices/lab_pin.sym} 3190 230 2 0 {name=l102 sig_type=std_logic lab=N6}
N 3140 200 3190 200 {lab=VSS}
C {devices/lab_pin.sym} 3190 200 2 0 {name=l103 sig_type=std_logic lab=VSS}
N 3100 200 3060 200 {lab=C_T}
C {devices/lab_pin.sym} 3060 200 0 0 {name=l104 sig_type=std_logic lab=C_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 200 0 0 {name=MNIT
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3380 170 3430 170 {lab=Y_T}
C {devices/lab_pin.sym} 3430 170 2 0 {name=l105 sig_type=std_logic lab=Y_T}
N 3380 230 3430 230 {lab=VSS}
C {devices/lab_pin.sym} 3430 230 2 0 {name=l106 sig_type=std_logic lab=VSS}
N 3380 200 3430 200 {lab=VSS}
C {devices/lab_pin.sym} 3430 200 2 0 {name=l107 sig_type=std_logic lab=VSS}
N 3340 200 3300 200 {lab=X_T}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l108 sig_type=std_logic lab=X_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MNFC
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 170 3670 170 {lab=N7}
C {devices/lab_pin.sym} 3670 170 2 0 {name=l109 sig_type=std_logic lab=N7}
N 3620 230 3670 230 {lab=VSS}
C {devices/lab_pin.sym} 3670 230 2 0 {name=l110 sig_type=std_logic lab=VSS}
N 3620 200 3670 200 {lab=VSS}
C {devices/lab_pin.sym} 3670 200 2 0 {name=l111 sig_type=std_logic lab=VSS}
N 3580 200 3540 200 {lab=C_T}
C {devices/lab_pin.sym} 3540 200 0 0 {name=l112 sig_type=std_logic lab=C_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 200 0 0 {name=MNFW
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3860 170 3910 170 {lab=X_F}
C {devices/lab_pin.sym} 3910 170 2 0 {name=l113 sig_type=std_logic lab=X_F}
N 3860 230 3910 230 {lab=N7}
C {devices/lab_pin.sym} 3910 230 2 0 {name=l114 sig_type=std_logic lab=N7}
N 3860 200 3910 200 {lab=VSS}
C {devices/lab_pin.sym} 3910 200 2 0 {name=l115 sig_type=std_logic lab=VSS}
N 3820 200 3780 200 {lab=W_T}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l116 sig_type=std_logic lab=W_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 200 0 0 {name=MNFC2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4100 170 4150 170 {lab=N8}
C {devices/lab_pin.sym} 4150 170 2 0 {name=l117 sig_type=std_logic lab=N8}
N 4100 230 4150 230 {lab=VSS}
C {devices/lab_pin.sym} 4150 230 2 0 {name=l118 sig_type=std_logic lab=VSS}
N 4100 200 4150 200 {lab=VSS}
C {devices/lab_pin.sym} 4150 200 2 0 {name=l119 sig_type=std_logic lab=VSS}
N 4060 200 4020 200 {lab=C_F}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l120 sig_type=std_logic lab=C_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 0 {name=MNFW2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4340 170 4390 170 {lab=X_F}
C {devices/lab_pin.sym} 4390 170 2 0 {name=l121 sig_type=std_logic lab=X_F}
N 4340 230 4390 230 {lab=N8}
C {devices/lab_pin.sym} 4390 230 2 0 {name=l122 sig_type=std_logic lab=N8}
N 4340 200 4390 200 {lab=VSS}
C {devices/lab_pin.sym} 4390 200 2 0 {name=l123 sig_type=std_logic lab=VSS}
N 4300 200 4260 200 {lab=W_F}
C {devices/lab_pin.sym} 4260 200 0 0 {name=l124 sig_type=std_logic lab=W_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 200 0 0 {name=MNIF
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4580 170 4630 170 {lab=Y_F}
C {devices/lab_pin.sym} 4630 170 2 0 {name=l125 sig_type=std_logic lab=Y_F}
N 4580 230 4630 230 {lab=VSS}
C {devices/lab_pin.sym} 4630 230 2 0 {name=l126 sig_type=std_logic lab=VSS}
N 4580 200 4630 200 {lab=VSS}
C {devices/lab_pin.sym} 4630 200 2 0 {name=l127 sig_type=std_logic lab=VSS}
N 4540 200 4500 200 {lab=X_F}
C {devices/lab_pin.sym} 4500 200 0 0 {name=l128 sig_type=std_logic lab=X_F}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A_T sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=A_F sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=B_T sim_pinnumber=3}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=B_F sim_pinnumber=4}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=C_T sim_pinnumber=5}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=C_F sim_pinnumber=6}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=Y_T sim_pinnumber=7}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=Y_F sim_pinnumber=8}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=VDD sim_pinnumber=9}
C {devices/iopin.sym} -300 60 0 0 {name=p10 lab=VSS sim_pinnumber=10}
