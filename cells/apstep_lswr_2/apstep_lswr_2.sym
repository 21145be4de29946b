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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 0 60 0 80 {}
L 4 40 -80 40 -60 {}
L 4 -20 -30 20 -30 {}
L 4 -20 -30 -20 30 {}
L 4 -20 30 20 30 {}
L 4 20 -30 20 30 {}
L 4 -20 30 20 -30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VDDL dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -55 0 0 0.2 0.2 {}
T {A} -75 -7 0 0 0.15 0.15 {}
T {X} 75 -7 0 1 0.15 0.15 {}
T {VDD} -40 -55 0 0 0.15 0.15 {hcenter=true}
T {VDDL} 40 -55 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 42 0 0 0.15 0.15 {hcenter=true}
T {VDDL} -20 -50 0 0 0.12 0.12 {}
T {VDD} 25 -20 0 0 0.12 0.12 {}
