v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A_T dir=in sim_pinnumber=1}
T {A_T} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A_F dir=in sim_pinnumber=2}
T {A_F} -55 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=B_T dir=in sim_pinnumber=3}
T {B_T} -55 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=B_F dir=in sim_pinnumber=4}
T {B_F} -55 34 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CLK dir=in sim_pinnumber=5}
T {CLK} -55 74 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=Y_T dir=out sim_pinnumber=6}
T {Y_T} 55 -26 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=Y_F dir=out sim_pinnumber=7}
T {Y_F} 55 14 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=8}
T {VDD} 5 -98 0 0 0.15 0.15 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=9}
T {VSS} 5 86 0 0 0.15 0.15 {}
