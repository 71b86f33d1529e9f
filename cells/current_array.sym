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
L 4 80 -20 80 800 {}
L 4 80 800 -80 800 {}
L 4 -80 800 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DP0 dir=in}
L 4 -100 0 -80 0 {}
T {DP0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DP1 dir=in}
L 4 -100 20 -80 20 {}
T {DP1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DP2 dir=in}
L 4 -100 40 -80 40 {}
T {DP2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DP3 dir=in}
L 4 -100 60 -80 60 {}
T {DP3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DP4 dir=in}
L 4 -100 80 -80 80 {}
T {DP4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=DP5 dir=in}
L 4 -100 100 -80 100 {}
T {DP5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=DP6 dir=in}
L 4 -100 120 -80 120 {}
T {DP6} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DP7 dir=in}
L 4 -100 140 -80 140 {}
T {DP7} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DP8 dir=in}
L 4 -100 160 -80 160 {}
T {DP8} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=DP9 dir=in}
L 4 -100 180 -80 180 {}
T {DP9} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=DP10 dir=in}
L 4 -100 200 -80 200 {}
T {DP10} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=DP11 dir=in}
L 4 -100 220 -80 220 {}
T {DP11} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=DP12 dir=in}
L 4 -100 240 -80 240 {}
T {DP12} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=DP13 dir=in}
L 4 -100 260 -80 260 {}
T {DP13} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=DP14 dir=in}
L 4 -100 280 -80 280 {}
T {DP14} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=DP15 dir=in}
L 4 -100 300 -80 300 {}
T {DP15} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=DP16 dir=in}
L 4 -100 320 -80 320 {}
T {DP16} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=DP17 dir=in}
L 4 -100 340 -80 340 {}
T {DP17} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=DP18 dir=in}
L 4 -100 360 -80 360 {}
T {DP18} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=DN0 dir=in}
L 4 -100 380 -80 380 {}
T {DN0} -75 374 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=DN1 dir=in}
L 4 -100 400 -80 400 {}
T {DN1} -75 394 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=DN2 dir=in}
L 4 -100 420 -80 420 {}
T {DN2} -75 414 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=DN3 dir=in}
L 4 -100 440 -80 440 {}
T {DN3} -75 434 0 0 0.2 0.2 {}
B 5 -102.5 457.5 -97.5 462.5 {name=DN4 dir=in}
L 4 -100 460 -80 460 {}
T {DN4} -75 454 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=DN5 dir=in}
L 4 -100 480 -80 480 {}
T {DN5} -75 474 0 0 0.2 0.2 {}
B 5 -102.5 497.5 -97.5 502.5 {name=DN6 dir=in}
L 4 -100 500 -80 500 {}
T {DN6} -75 494 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=DN7 dir=in}
L 4 -100 520 -80 520 {}
T {DN7} -75 514 0 0 0.2 0.2 {}
B 5 -102.5 537.5 -97.5 542.5 {name=DN8 dir=in}
L 4 -100 540 -80 540 {}
T {DN8} -75 534 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=DN9 dir=in}
L 4 -100 560 -80 560 {}
T {DN9} -75 554 0 0 0.2 0.2 {}
B 5 -102.5 577.5 -97.5 582.5 {name=DN10 dir=in}
L 4 -100 580 -80 580 {}
T {DN10} -75 574 0 0 0.2 0.2 {}
B 5 -102.5 597.5 -97.5 602.5 {name=DN11 dir=in}
L 4 -100 600 -80 600 {}
T {DN11} -75 594 0 0 0.2 0.2 {}
B 5 -102.5 617.5 -97.5 622.5 {name=DN12 dir=in}
L 4 -100 620 -80 620 {}
T {DN12} -75 614 0 0 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=DN13 dir=in}
L 4 -100 640 -80 640 {}
T {DN13} -75 634 0 0 0.2 0.2 {}
B 5 -102.5 657.5 -97.5 662.5 {name=DN14 dir=in}
L 4 -100 660 -80 660 {}
T {DN14} -75 654 0 0 0.2 0.2 {}
B 5 -102.5 677.5 -97.5 682.5 {name=DN15 dir=in}
L 4 -100 680 -80 680 {}
T {DN15} -75 674 0 0 0.2 0.2 {}
B 5 -102.5 697.5 -97.5 702.5 {name=DN16 dir=in}
L 4 -100 700 -80 700 {}
T {DN16} -75 694 0 0 0.2 0.2 {}
B 5 -102.5 717.5 -97.5 722.5 {name=DN17 dir=in}
L 4 -100 720 -80 720 {}
T {DN17} -75 714 0 0 0.2 0.2 {}
B 5 -102.5 737.5 -97.5 742.5 {name=DN18 dir=in}
L 4 -100 740 -80 740 {}
T {DN18} -75 734 0 0 0.2 0.2 {}
B 5 -102.5 757.5 -97.5 762.5 {name=VBN dir=in}
L 4 -100 760 -80 760 {}
T {VBN} -75 754 0 0 0.2 0.2 {}
B 5 -102.5 777.5 -97.5 782.5 {name=VBC dir=in}
L 4 -100 780 -80 780 {}
T {VBC} -75 774 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
L 4 100 0 80 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
L 4 100 20 80 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=AVSS dir=inout}
L 4 100 40 80 40 {}
T {AVSS} 75 34 0 1 0.2 0.2 {}
T {@symname} -30 805 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
