v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLKD dir=in}
L 4 -100 40 -80 40 {}
T {CLKD} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SENSE_EN dir=in}
L 4 -100 60 -80 60 {}
T {SENSE_EN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=AUTOZERO dir=in}
L 4 -100 80 -80 80 {}
T {AUTOZERO} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=STROBE_EN dir=in}
L 4 -100 100 -80 100 {}
T {STROBE_EN} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SWAP dir=in}
L 4 -100 120 -80 120 {}
T {SWAP} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IBSENSE dir=in}
L 4 -100 140 -80 140 {}
T {IBSENSE} -75 134 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=DECISION dir=out}
L 4 80 0 100 0 {}
T {DECISION} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=AVDD dir=inout}
L 4 80 20 100 20 {}
T {AVDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=AVSS dir=inout}
L 4 80 40 100 40 {}
T {AVSS} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=DVDD dir=inout}
L 4 80 60 100 60 {}
T {DVDD} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=DVSS dir=inout}
L 4 80 80 100 80 {}
T {DVSS} 75 74 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
