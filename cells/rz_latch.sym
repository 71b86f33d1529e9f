v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=in}
L 4 -80 -30 -60 -30 {}
T {D} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
L 4 -80 -10 -60 -10 {}
T {CLK} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CLKM dir=in}
L 4 -80 10 -60 10 {}
T {CLKM} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=DP dir=out}
L 4 60 -30 80 -30 {}
T {DP} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=DN dir=out}
L 4 60 -10 80 -10 {}
T {DN} 55 -16 0 1 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=DVDD dir=inout}
L 4 -80 30 -60 30 {}
T {DVDD} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=DVSS dir=inout}
L 4 -80 50 -60 50 {}
T {DVSS} -55 44 0 0 0.2 0.2 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
