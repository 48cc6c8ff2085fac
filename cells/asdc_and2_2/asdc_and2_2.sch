v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPTA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -230 70 -230 {lab=VDD}
C {devices/lab_pin.sym} 70 -230 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -170 70 -170 {lab=X_T}
C {devices/lab_pin.sym} 70 -170 2 0 {name=l2 sig_type=std_logic lab=X_T}
N 20 -200 70 -200 {lab=VDD}
C {devices/lab_pin.sym} 70 -200 2 0 {name=l3 sig_type=std_logic lab=VDD}
N -20 -200 -60 -200 {lab=A_T}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l4 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPTB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 -230 310 -230 {lab=VDD}
C {devices/lab_pin.sym} 310 -230 2 0 {name=l5 sig_type=std_logic lab=VDD}
N 260 -170 310 -170 {lab=X_T}
C {devices/lab_pin.sym} 310 -170 2 0 {name=l6 sig_type=std_logic lab=X_T}
N 260 -200 310 -200 {lab=VDD}
C {devices/lab_pin.sym} 310 -200 2 0 {name=l7 sig_type=std_logic lab=VDD}
N 220 -200 180 -200 {lab=B_T}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=B_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MPIT
l=0.13u
w=2.70u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 -230 550 -230 {lab=VDD}
C {devices/lab_pin.sym} 550 -230 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 500 -170 550 -170 {lab=Y_T}
C {devices/lab_pin.sym} 550 -170 2 0 {name=l10 sig_type=std_logic lab=Y_T}
N 500 -200 550 -200 {lab=VDD}
C {devices/lab_pin.sym} 550 -200 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 460 -200 420 -200 {lab=X_T}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=X_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MPFA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -230 790 -230 {lab=VDD}
C {devices/lab_pin.sym} 790 -230 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 740 -170 790 -170 {lab=P1}
C {devices/lab_pin.sym} 790 -170 2 0 {name=l14 sig_type=std_logic lab=P1}
N 740 -200 790 -200 {lab=VDD}
C {devices/lab_pin.sym} 790 -200 2 0 {name=l15 sig_type=std_logic lab=VDD}
N 700 -200 660 -200 {lab=A_F}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l16 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MPFB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 -230 1030 -230 {lab=P1}
C {devices/lab_pin.sym} 1030 -230 2 0 {name=l17 sig_type=std_logic lab=P1}
N 980 -170 1030 -170 {lab=X_F}
C {devices/lab_pin.sym} 1030 -170 2 0 {name=l18 sig_type=std_logic lab=X_F}
N 980 -200 1030 -200 {lab=VDD}
C {devices/lab_pin.sym} 1030 -200 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 940 -200 900 -200 {lab=B_F}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l20 sig_type=std_logic lab=B_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPIF
l=0.13u
w=2.70u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -230 1270 -230 {lab=VDD}
C {devices/lab_pin.sym} 1270 -230 2 0 {name=l21 sig_type=std_logic lab=VDD}
N 1220 -170 1270 -170 {lab=Y_F}
C {devices/lab_pin.sym} 1270 -170 2 0 {name=l22 sig_type=std_logic lab=Y_F}
N 1220 -200 1270 -200 {lab=VDD}
C {devices/lab_pin.sym} 1270 -200 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 1180 -200 1140 -200 {lab=X_F}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l24 sig_type=std_logic lab=X_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNTA
l=0.13u
w=1.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 70 170 {lab=N1}
C {devices/lab_pin.sym} 70 170 2 0 {name=l25 sig_type=std_logic lab=N1}
N 20 230 70 230 {lab=VSS}
C {devices/lab_pin.sym} 70 230 2 0 {name=l26 sig_type=std_logic lab=VSS}
N 20 200 70 200 {lab=VSS}
C {devices/lab_pin.sym} 70 200 2 0 {name=l27 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=A_T}
C {devices/lab_pin.sym} -60 200 0 0 {name=l28 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNTB
l=0.13u
w=1.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 170 310 170 {lab=X_T}
C {devices/lab_pin.sym} 310 170 2 0 {name=l29 sig_type=std_logic lab=X_T}
N 260 230 310 230 {lab=N1}
C {devices/lab_pin.sym} 310 230 2 0 {name=l30 sig_type=std_logic lab=N1}
N 260 200 310 200 {lab=VSS}
C {devices/lab_pin.sym} 310 200 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 220 200 180 200 {lab=B_T}
C {devices/lab_pin.sym} 180 200 0 0 {name=l32 sig_type=std_logic lab=B_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MNIT
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 170 550 170 {lab=Y_T}
C {devices/lab_pin.sym} 550 170 2 0 {name=l33 sig_type=std_logic lab=Y_T}
N 500 230 550 230 {lab=VSS}
C {devices/lab_pin.sym} 550 230 2 0 {name=l34 sig_type=std_logic lab=VSS}
N 500 200 550 200 {lab=VSS}
C {devices/lab_pin.sym} 550 200 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 460 200 420 200 {lab=X_T}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=X_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNFA
l=0.13u
w=1.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 170 790 170 {lab=X_F}
C {devices/lab_pin.sym} 790 170 2 0 {name=l37 sig_type=std_logic lab=X_F}
N 740 230 790 230 {lab=VSS}
C {devices/lab_pin.sym} 790 230 2 0 {name=l38 sig_type=std_logic lab=VSS}
N 740 200 790 200 {lab=VSS}
C {devices/lab_pin.sym} 790 200 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 700 200 660 200 {lab=A_F}
C {devices/lab_pin.sym} 660 200 0 0 {name=l40 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNFB
l=0.13u
w=1.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 170 1030 170 {lab=X_F}
C {devices/lab_pin.sym} 1030 170 2 0 {name=l41 sig_type=std_logic lab=X_F}
N 980 230 1030 230 {lab=VSS}
C {devices/lab_pin.sym} 1030 230 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 980 200 1030 200 {lab=VSS}
C {devices/lab_pin.sym} 1030 200 2 0 {name=l43 sig_type=std_logic lab=VSS}
N 940 200 900 200 {lab=B_F}
C {devices/lab_pin.sym} 900 200 0 0 {name=l44 sig_type=std_logic lab=B_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNIF
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 170 1270 170 {lab=Y_F}
C {devices/lab_pin.sym} 1270 170 2 0 {name=l45 sig_type=std_logic lab=Y_F}
N 1220 230 1270 230 {lab=VSS}
C {devices/lab_pin.sym} 1270 230 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 1220 200 1270 200 {lab=VSS}
C {devices/lab_pin.sym} 1270 200 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 1180 200 1140 200 {lab=X_F}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l48 sig_type=std_logic lab=X_F}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A_T sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=A_F sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=B_T sim_pinnumber=3}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=B_F sim_pinnumber=4}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=Y_T sim_pinnumber=5}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=Y_F sim_pinnumber=6}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=VDD sim_pinnumber=7}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=VSS sim_pinnumber=8}
