v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ANT dir=inout}
L 4 80 -40 100 -40 {}
T {ANT} 70 -46 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DATA dir=in}
L 4 -80 -40 -100 -40 {}
T {DATA} -70 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VQ dir=inout}
L 4 -80 0 -100 0 {}
T {VQ} -70 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IB_DRV dir=in}
L 4 -80 40 -100 40 {}
T {IB_DRV} -70 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
L 4 -80 80 -100 80 {}
T {VDD} -70 74 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 70 34 0 1 0.2 0.2 {}
