v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPY1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -230 70 -230 {lab=VDD}
C {devices/lab_pin.sym} 70 -230 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -170 70 -170 {lab=XY}
C {devices/lab_pin.sym} 70 -170 2 0 {name=l2 sig_type=std_logic lab=XY}
N 20 -200 70 -200 {lab=VDD}
C {devices/lab_pin.sym} 70 -200 2 0 {name=l3 sig_type=std_logic lab=VDD}
N -20 -200 -60 -200 {lab=A_T}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l4 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPY
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 -230 310 -230 {lab=VDD}
C {devices/lab_pin.sym} 310 -230 2 0 {name=l5 sig_type=std_logic lab=VDD}
N 260 -170 310 -170 {lab=Y}
C {devices/lab_pin.sym} 310 -170 2 0 {name=l6 sig_type=std_logic lab=Y}
N 260 -200 310 -200 {lab=VDD}
C {devices/lab_pin.sym} 310 -200 2 0 {name=l7 sig_type=std_logic lab=VDD}
N 220 -200 180 -200 {lab=XY}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=XY}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MPVT
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 -230 550 -230 {lab=VDD}
C {devices/lab_pin.sym} 550 -230 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 500 -170 550 -170 {lab=P1}
C {devices/lab_pin.sym} 550 -170 2 0 {name=l10 sig_type=std_logic lab=P1}
N 500 -200 550 -200 {lab=VDD}
C {devices/lab_pin.sym} 550 -200 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 460 -200 420 -200 {lab=A_T}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MPVF
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -230 790 -230 {lab=P1}
C {devices/lab_pin.sym} 790 -230 2 0 {name=l13 sig_type=std_logic lab=P1}
N 740 -170 790 -170 {lab=XV}
C {devices/lab_pin.sym} 790 -170 2 0 {name=l14 sig_type=std_logic lab=XV}
N 740 -200 790 -200 {lab=VDD}
C {devices/lab_pin.sym} 790 -200 2 0 {name=l15 sig_type=std_logic lab=VDD}
N 700 -200 660 -200 {lab=A_F}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l16 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MPV
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 -230 1030 -230 {lab=VDD}
C {devices/lab_pin.sym} 1030 -230 2 0 {name=l17 sig_type=std_logic lab=VDD}
N 980 -170 1030 -170 {lab=V}
C {devices/lab_pin.sym} 1030 -170 2 0 {name=l18 sig_type=std_logic lab=V}
N 980 -200 1030 -200 {lab=VDD}
C {devices/lab_pin.sym} 1030 -200 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 940 -200 900 -200 {lab=XV}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l20 sig_type=std_logic lab=XV}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNY1
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 70 170 {lab=XY}
C {devices/lab_pin.sym} 70 170 2 0 {name=l21 sig_type=std_logic lab=XY}
N 20 230 70 230 {lab=VSS}
C {devices/lab_pin.sym} 70 230 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 20 200 70 200 {lab=VSS}
C {devices/lab_pin.sym} 70 200 2 0 {name=l23 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=A_T}
C {devices/lab_pin.sym} -60 200 0 0 {name=l24 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNY
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 170 310 170 {lab=Y}
C {devices/lab_pin.sym} 310 170 2 0 {name=l25 sig_type=std_logic lab=Y}
N 260 230 310 230 {lab=VSS}
C {devices/lab_pin.sym} 310 230 2 0 {name=l26 sig_type=std_logic lab=VSS}
N 260 200 310 200 {lab=VSS}
C {devices/lab_pin.sym} 310 200 2 0 {name=l27 sig_type=std_logic lab=VSS}
N 220 200 180 200 {lab=XY}
C {devices/lab_pin.sym} 180 200 0 0 {name=l28 sig_type=std_logic lab=XY}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MNVT
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 170 550 170 {lab=XV}
C {devices/lab_pin.sym} 550 170 2 0 {name=l29 sig_type=std_logic lab=XV}
N 500 230 550 230 {lab=VSS}
C {devices/lab_pin.sym} 550 230 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 500 200 550 200 {lab=VSS}
C {devices/lab_pin.sym} 550 200 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 460 200 420 200 {lab=A_T}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=A_T}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNVF
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 170 790 170 {lab=XV}
C {devices/lab_pin.sym} 790 170 2 0 {name=l33 sig_type=std_logic lab=XV}
N 740 230 790 230 {lab=VSS}
C {devices/lab_pin.sym} 790 230 2 0 {name=l34 sig_type=std_logic lab=VSS}
N 740 200 790 200 {lab=VSS}
C {devices/lab_pin.sym} 790 200 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 700 200 660 200 {lab=A_F}
C {devices/lab_pin.sym} 660 200 0 0 {name=l36 sig_type=std_logic lab=A_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNV
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 170 1030 170 {lab=V}
C {devices/lab_pin.sym} 1030 170 2 0 {name=l37 sig_type=std_logic lab=V}
N 980 230 1030 230 {lab=VSS}
C {devices/lab_pin.sym} 1030 230 2 0 {name=l38 sig_type=std_logic lab=VSS}
N 980 200 1030 200 {lab=VSS}
C {devices/lab_pin.sym} 1030 200 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 940 200 900 200 {lab=XV}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 sig_type=std_logic lab=XV}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A_T sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=A_F sim_pinnumber=2}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=V sim_pinnumber=4}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS sim_pinnumber=6}
