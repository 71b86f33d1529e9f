v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
L 4 -80 -20 -60 -20 {}
T {CLK} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CLKD dir=out}
L 4 60 -20 80 -20 {}
T {CLKD} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CLKM dir=out}
L 4 60 0 80 0 {}
T {CLKM} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DVDD dir=inout}
L 4 -80 0 -60 0 {}
T {DVDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=DVSS dir=inout}
L 4 -80 20 -60 20 {}
T {DVSS} -55 14 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
