v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PA_N dir=in}
L 4 -80 0 -60 0 {}
T {PA_N} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=PB_N dir=in}
L 4 -80 20 -60 20 {}
T {PB_N} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WLSRC dir=in}
L 4 -80 40 -60 40 {}
T {WLSRC} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=WLOFF dir=in}
L 4 -80 60 -60 60 {}
T {WLOFF} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ISO dir=in}
L 4 -80 80 -60 80 {}
T {ISO} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=out}
L 4 60 0 80 0 {}
T {WL} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VVDD dir=inout}
L 4 60 20 80 20 {}
T {VVDD} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 60 40 80 40 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
