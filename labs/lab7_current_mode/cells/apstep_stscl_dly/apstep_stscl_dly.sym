v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A dir=in}
T {A} -75 -87 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=AN dir=in}
T {AN} -75 -47 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VC dir=in}
T {VC} -75 -7 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=X dir=out}
T {X} 75 -47 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=XN dir=out}
T {XN} 75 33 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {VDD} 0 -95 0 0 0.15 0.15 {hcenter=true}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} 0 82 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -130 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -95 0 0 0.2 0.2 {}
