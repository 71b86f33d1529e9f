v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=SENSE_EN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBC}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IBSENSE}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=AVSS}
T {reference diode, 4 units} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCR[3:0]
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=replica[3:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=AVSS}
T {array cascode} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSR[3:0]
L=1.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=replica[3:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l15 sig_type=std_logic lab=AVSS}
T {array source} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RVBN
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l16 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 430 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=AVSS}
T {1 kohm keeps array kickback off IREF} 70 390 0 0 0.2 0.2 {}
T {pmos mirror} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNR
L=1.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 200 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l22 sig_type=std_logic lab=AVSS}
T {one unit} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPD
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=AVDD}
T {unit of 15.7 uA} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB[3:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l28 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 30 0 1 {name=l29 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 920 0 0 1 {name=l30 sig_type=std_logic lab=AVDD}
T {four units for VBC slew} 970 -10 0 0 0.2 0.2 {}
T {cascode bias} 900 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MB[3:0]
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l31 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 880 200 0 0 {name=l32 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l34 sig_type=std_logic lab=AVSS}
T {Vov sets source margin} 970 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MCAP[1:0]
L=10
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l35 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 920 430 0 1 {name=l37 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l38 sig_type=std_logic lab=AVSS}
T {decoupling} 970 390 0 0 0.2 0.2 {}
T {sensor bias} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPE
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l39 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l40 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l41 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l42 sig_type=std_logic lab=AVDD}
T {unit of 15.7 uA} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPS
L=1
W=5.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l44 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l45 sig_type=std_logic lab=IBSENSE}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l46 sig_type=std_logic lab=AVDD}
T {20 uA} 1570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSW
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l47 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l48 sig_type=std_logic lab=SENSE_EN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l49 sig_type=std_logic lab=sense_tail}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l50 sig_type=std_logic lab=AVSS}
T {long for low leakage, on at either supply} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPOFF
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l52 sig_type=std_logic lab=SENSE_EN}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l53 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l54 sig_type=std_logic lab=AVDD}
T {long, so 0.36 V of Vsg leaks little} 1570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNE
L=1.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l55 sig_type=std_logic lab=sense_tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l56 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l57 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l58 sig_type=std_logic lab=AVSS}
T {one unit} 1270 390 0 0 0.2 0.2 {}
T {start-up kick} 1800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPU
L=3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l60 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l61 sig_type=std_logic lab=kick_n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l62 sig_type=std_logic lab=AVDD}
T {2 to 7 uA, below one unit} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MDET0
L=1.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l63 sig_type=std_logic lab=kick_n}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l65 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {two unit copies in series} 1870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MDET1
L=1.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l67 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l69 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l70 sig_type=std_logic lab=AVSS}
T {trip below final VBN} 1870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MK1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l72 sig_type=std_logic lab=kick_n}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l74 sig_type=std_logic lab=AVSS}
T {charges VBN to the trip point} 1870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPU2
L=3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l76 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l77 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l78 sig_type=std_logic lab=AVDD}
T {2 to 7 uA} 2270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MDET2
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l79 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l80 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l81 sig_type=std_logic lab=sense_c}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l82 sig_type=std_logic lab=AVSS}
T {two MB copies in series} 2270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MDET3
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l83 sig_type=std_logic lab=sense_c}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l84 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l85 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l86 sig_type=std_logic lab=AVSS}
T {trip 30 to 200 mV below VBC} 2270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MIP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l88 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l89 sig_type=std_logic lab=kick_c_low}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l90 sig_type=std_logic lab=AVDD}
T {minimum inverter} 2670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MIN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l91 sig_type=std_logic lab=kick_c_low}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l92 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l93 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l94 sig_type=std_logic lab=AVSS}
T {minimum inverter} 2670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MK2
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l95 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l96 sig_type=std_logic lab=kick_c_low}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l97 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l98 sig_type=std_logic lab=AVDD}
T {pmos reaches the trip point at low AVDD} 2670 390 0 0 0.2 0.2 {}
