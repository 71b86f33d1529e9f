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
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
L 4 -100 0 -80 0 {}
T {IREF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SENSE_EN dir=in}
L 4 -100 20 -80 20 {}
T {SENSE_EN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
L 4 100 0 80 0 {}
T {VBN} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBC dir=out}
L 4 100 20 80 20 {}
T {VBC} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IBSENSE dir=out}
L 4 100 40 80 40 {}
T {IBSENSE} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=AVDD dir=inout}
L 4 -100 40 -80 40 {}
T {AVDD} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=AVSS dir=inout}
L 4 -100 60 -80 60 {}
T {AVSS} -75 54 0 0 0.2 0.2 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
