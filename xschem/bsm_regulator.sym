v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout}
L 4 -140 -60 -120 -60 {}
T {VDD} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSS dir=inout}
L 4 -140 -20 -120 -20 {}
T {VSS} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=IB_REG dir=inout}
L 4 -140 20 -120 20 {}
T {IB_REG} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VFB dir=inout}
L 4 -140 60 -120 60 {}
T {VFB} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VQ dir=inout}
L 4 120 0 140 0 {}
T {VQ} 115 -6 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
