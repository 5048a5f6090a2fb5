v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_REG dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IB_DRV dir=inout}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {IB_REG} 20 -27 0 0 0.2 0.2 {}
T {IB_DRV} 20 13 0 0 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
