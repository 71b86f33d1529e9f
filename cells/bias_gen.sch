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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbc_ref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=replica[3:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=AVSS}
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=replica[3:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=AVSS}
T {array source} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RVBN
W=5.73
L=0.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 430 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=AVSS}
T {about 50 ohm, keeps the two pins apart} 70 390 0 0 0.2 0.2 {}
T {pmos mirror and VBC reference} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNR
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l12 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=AVSS}
T {one unit} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPD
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 230 0 1 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 200 0 1 {name=l19 sig_type=std_logic lab=AVDD}
T {lvt leaves drain room at 1.62 V} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MPR
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l21 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 430 0 1 {name=l22 sig_type=std_logic lab=vbc_ref}
C {devices/lab_pin.sym} 620 400 0 1 {name=l23 sig_type=std_logic lab=AVDD}
T {half a unit} 670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MBR
L=3.8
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l24 sig_type=std_logic lab=vbc_ref}
C {devices/lab_pin.sym} 580 600 0 0 {name=l25 sig_type=std_logic lab=vbc_ref}
C {devices/lab_pin.sym} 620 630 0 1 {name=l26 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l27 sig_type=std_logic lab=AVSS}
T {Vov sets the source margin} 670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MRPU
L=0.5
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
C {devices/lab_pin.sym} 620 770 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 830 0 1 {name=l30 sig_type=std_logic lab=vbc_ref}
C {devices/lab_pin.sym} 620 800 0 1 {name=l31 sig_type=std_logic lab=AVSS}
T {lifts vbc_ref while IREF overshoots} 670 790 0 0 0.2 0.2 {}
T {VBC regulator} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l34 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 sig_type=std_logic lab=AVSS}
T {one unit} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MI1
L=0.5
W=8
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l36 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l37 sig_type=std_logic lab=vbc_ref}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l39 sig_type=std_logic lab=AVSS}
T {low Vgs keeps the tail saturated} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MI2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l40 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l43 sig_type=std_logic lab=AVSS}
T {same as MI1} 1270 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=ML1
L=0.5
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l44 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l45 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l46 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l47 sig_type=std_logic lab=AVDD}
T {mirror load} 1270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=ML2
L=0.5
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l49 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l50 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l51 sig_type=std_logic lab=AVDD}
T {same as ML1} 1270 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RXD
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l52 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l53 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l54 sig_type=std_logic lab=AVDD}
T {about 140 kohm, limits the gain for phase margin} 1270 990 0 0 0.2 0.2 {}
T {VBC driver} 1800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPO
L=0.5
W=36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l56 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l57 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l58 sig_type=std_logic lab=AVDD}
T {three units at the load density} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSK
L=1.5
W=9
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
C {devices/lab_pin.sym} 1820 170 0 1 {name=l59 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l60 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l61 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l62 sig_type=std_logic lab=AVSS}
T {three units, 1.6 mV/ns down} 1870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MCAP[5:0]
L=5
W=120
nf=12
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l63 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l64 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l65 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {30 pF, 10 um fingers; the regulator settles slowly with more} 1870 390 0 0 0.2 0.2 {}
T {sensor bias} 2400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPE
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l68 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l69 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l70 sig_type=std_logic lab=AVDD}
T {long lvt keeps 20 uA at 1.62 V} 2470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MPS
L=2
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l72 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l73 sig_type=std_logic lab=IBSENSE}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l74 sig_type=std_logic lab=AVDD}
T {20 uA} 2470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MSW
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
C {devices/lab_pin.sym} 2420 370 0 1 {name=l75 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l76 sig_type=std_logic lab=SENSE_EN}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l77 sig_type=std_logic lab=sense_tail}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l78 sig_type=std_logic lab=AVSS}
T {long for low leakage, on at either supply} 2470 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MPOFF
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
C {devices/lab_pin.sym} 2420 570 0 1 {name=l79 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l80 sig_type=std_logic lab=SENSE_EN}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l81 sig_type=std_logic lab=sense_mirror}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l82 sig_type=std_logic lab=AVDD}
T {long, so 0.36 V of Vsg leaks little} 2470 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MNE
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
C {devices/lab_pin.sym} 2420 770 0 1 {name=l83 sig_type=std_logic lab=sense_tail}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l84 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l85 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l86 sig_type=std_logic lab=AVSS}
T {one unit} 2470 790 0 0 0.2 0.2 {}
T {VBN kick} 3000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPU
L=6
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
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l88 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l89 sig_type=std_logic lab=kick_n}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l90 sig_type=std_logic lab=AVDD}
T {about 1 to 3 uA} 3070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MDET0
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
C {devices/lab_pin.sym} 3020 170 0 1 {name=l91 sig_type=std_logic lab=kick_n}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l93 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l94 sig_type=std_logic lab=AVSS}
T {two unit copies in series} 3070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MDET1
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
C {devices/lab_pin.sym} 3020 370 0 1 {name=l95 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l97 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l98 sig_type=std_logic lab=AVSS}
T {trip below final VBN} 3070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 600 0 0 {name=MK1
L=0.15
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l99 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l100 sig_type=std_logic lab=kick_n}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l101 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l102 sig_type=std_logic lab=AVSS}
T {lvt follower reaches VBN at ss_cold} 3070 590 0 0 0.2 0.2 {}
T {VBC kick} 3600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPU2
L=6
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l103 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l104 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l105 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l106 sig_type=std_logic lab=AVDD}
T {about 1 to 3 uA} 3670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MDET2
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
C {devices/lab_pin.sym} 3620 170 0 1 {name=l107 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l108 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l109 sig_type=std_logic lab=sense_c}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l110 sig_type=std_logic lab=AVSS}
T {two diodes in series} 3670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MDET3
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
C {devices/lab_pin.sym} 3620 370 0 1 {name=l111 sig_type=std_logic lab=sense_c}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l112 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l113 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l114 sig_type=std_logic lab=AVSS}
T {trips well below VBC} 3670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 600 0 0 {name=MIP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l115 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l116 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l117 sig_type=std_logic lab=kick_c_low}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l118 sig_type=std_logic lab=AVDD}
T {minimum inverter} 3670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MIN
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
C {devices/lab_pin.sym} 3620 770 0 1 {name=l119 sig_type=std_logic lab=kick_c_low}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l120 sig_type=std_logic lab=kick_c}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l121 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l122 sig_type=std_logic lab=AVSS}
T {minimum inverter} 3670 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1000 0 0 {name=MK2
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l123 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l124 sig_type=std_logic lab=kick_c_low}
C {devices/lab_pin.sym} 3620 1030 0 1 {name=l125 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 3620 1000 0 1 {name=l126 sig_type=std_logic lab=AVDD}
T {pulls VBC up at power-up} 3670 990 0 0 0.2 0.2 {}
