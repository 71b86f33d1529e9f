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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM0 dir=in}
L 4 -100 0 -80 0 {}
T {TRIM0} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM1 dir=in}
L 4 -100 20 -80 20 {}
T {TRIM1} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM2 dir=in}
L 4 -100 40 -80 40 {}
T {TRIM2} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM3 dir=in}
L 4 -100 60 -80 60 {}
T {TRIM3} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM4 dir=in}
L 4 -100 80 -80 80 {}
T {TRIM4} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM_HALF dir=in}
L 4 -100 100 -80 100 {}
T {TRIM_HALF} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ZERO dir=in}
L 4 -100 120 -80 120 {}
T {ZERO} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VBN dir=in}
L 4 -100 140 -80 140 {}
T {VBN} -75 136 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VBC dir=in}
L 4 -100 160 -80 160 {}
T {VBC} -75 156 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
L 4 80 0 100 0 {}
T {OUTP} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
L 4 80 20 100 20 {}
T {OUTN} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=AVDD dir=inout}
L 4 80 40 100 40 {}
T {AVDD} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=AVSS dir=inout}
L 4 80 60 100 60 {}
T {AVSS} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=DVDD dir=inout}
L 4 80 80 100 80 {}
T {DVDD} 75 76 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=DVSS dir=inout}
L 4 80 100 100 100 {}
T {DVSS} 75 96 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
