v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A0 dir=in}
L 4 -80 0 -60 0 {}
T {A0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A1 dir=in}
L 4 -80 20 -60 20 {}
T {A1} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y0_N dir=out}
L 4 60 0 80 0 {}
T {Y0_N} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=Y1_N dir=out}
L 4 60 20 80 20 {}
T {Y1_N} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=Y2_N dir=out}
L 4 60 40 80 40 {}
T {Y2_N} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=Y3_N dir=out}
L 4 60 60 80 60 {}
T {Y3_N} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=VVDD dir=inout}
L 4 60 80 80 80 {}
T {VVDD} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 4 60 100 80 100 {}
T {VSS} 55 94 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
