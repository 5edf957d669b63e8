v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CLKL dir=out}
L 4 60 0 80 0 {}
T {CLKL} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VVDD dir=inout}
L 4 60 20 80 20 {}
T {VVDD} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 60 40 80 40 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
