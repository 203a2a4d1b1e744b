v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -40 50 -40 80 {}
L 4 -55 -20 -45 -20 {}
L 4 -50 -25 -50 -15 {}
L 4 -55 20 -45 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in sim_pinnumber=3}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in sim_pinnumber=4}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out sim_pinnumber=5}
B 5 -42.5 77.5 -37.5 82.5 {name=IBIAS dir=in sim_pinnumber=6}
T {@symname} 20 35 0 0 0.2 0.2 {}
T {@name} 20 -45 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {INP} -80 -35 0 0 0.15 0.15 {}
T {INN} -80 25 0 0 0.15 0.15 {}
T {OUT} 65 -15 0 0 0.15 0.15 {}
T {IBIAS} -75 65 0 0 0.15 0.15 {}
