v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RZ latch} 0 -120 0 0 0.5 0.5 {}
T {master clock inverse} 0 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=MCKP
L=0.15
W=1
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l1 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 40 60 0 0 {name=l2 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 80 90 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=DVDD}
T {CLKB for the master and keeper only, from CLKM} 170 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 210 0 0 {name=MCKN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 80 180 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 40 210 0 0 {name=l6 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 80 240 0 1 {name=l7 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 80 210 0 1 {name=l8 sig_type=std_logic lab=DVSS}
T {CLKB for the master and keeper only, from CLKM} 170 200 0 0 0.2 0.2 {}
T {master input} 520 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 60 0 0 {name=MTP
L=0.15
W=1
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 560 60 0 0 {name=l10 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 600 90 0 1 {name=l11 sig_type=std_logic lab=STORE}
C {devices/lab_pin.sym} 600 60 0 1 {name=l12 sig_type=std_logic lab=DVDD}
T {drives one inverter} 690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 210 0 0 {name=MTN
L=0.15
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
C {devices/lab_pin.sym} 600 180 0 1 {name=l13 sig_type=std_logic lab=STORE}
C {devices/lab_pin.sym} 560 210 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 600 240 0 1 {name=l15 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 600 210 0 1 {name=l16 sig_type=std_logic lab=DVSS}
T {drives one inverter} 690 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 360 0 0 {name=MSP
L=0.15
W=2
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
C {devices/lab_pin.sym} 600 330 0 1 {name=l17 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 560 360 0 0 {name=l18 sig_type=std_logic lab=STORE}
C {devices/lab_pin.sym} 600 390 0 1 {name=l19 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 600 360 0 1 {name=l20 sig_type=std_logic lab=DVDD}
T {2:1, drives 8 um of gates} 690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 510 0 0 {name=MSN
L=0.15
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
C {devices/lab_pin.sym} 600 480 0 1 {name=l21 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 560 510 0 0 {name=l22 sig_type=std_logic lab=STORE}
C {devices/lab_pin.sym} 600 540 0 1 {name=l23 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 600 510 0 1 {name=l24 sig_type=std_logic lab=DVSS}
T {2:1, drives 8 um of gates} 690 500 0 0 0.2 0.2 {}
T {master keeper} 1040 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=MKP1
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
C {devices/lab_pin.sym} 1120 30 0 1 {name=l25 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l26 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l27 sig_type=std_logic lab=KEEP_P}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l28 sig_type=std_logic lab=DVDD}
T {minimum, holds STORE only} 1210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 210 0 0 {name=MKP2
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
C {devices/lab_pin.sym} 1120 180 0 1 {name=l29 sig_type=std_logic lab=KEEP_P}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l30 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l31 sig_type=std_logic lab=STORE}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l32 sig_type=std_logic lab=DVDD}
T {minimum, holds STORE only} 1210 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MKN2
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
C {devices/lab_pin.sym} 1120 330 0 1 {name=l33 sig_type=std_logic lab=STORE}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l34 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l35 sig_type=std_logic lab=KEEP_N}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l36 sig_type=std_logic lab=DVSS}
T {minimum, holds STORE only} 1210 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 510 0 0 {name=MKN1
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
C {devices/lab_pin.sym} 1120 480 0 1 {name=l37 sig_type=std_logic lab=KEEP_N}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l38 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l39 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l40 sig_type=std_logic lab=DVSS}
T {minimum, holds STORE only} 1210 500 0 0 0.2 0.2 {}
T {Q driver} 0 660 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=MQP
L=0.15
W=2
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
C {devices/lab_pin.sym} 80 730 0 1 {name=l41 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 40 760 0 0 {name=l42 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 80 790 0 1 {name=l43 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 80 760 0 1 {name=l44 sig_type=std_logic lab=DVDD}
T {2:1, drives 4 um of DN gates} 170 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 910 0 0 {name=MQN
L=0.15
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
C {devices/lab_pin.sym} 80 880 0 1 {name=l45 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 40 910 0 0 {name=l46 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 80 940 0 1 {name=l47 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 80 910 0 1 {name=l48 sig_type=std_logic lab=DVSS}
T {2:1, drives 4 um of DN gates} 170 900 0 0 0.2 0.2 {}
T {DP stage, NAND of CLK and QB} 520 660 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 760 0 0 {name=MP1
L=0.15
W=8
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
C {devices/lab_pin.sym} 600 730 0 1 {name=l49 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 560 760 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 600 790 0 1 {name=l51 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 600 760 0 1 {name=l52 sig_type=std_logic lab=DVDD}
T {8 um so the held gate keeps the pin capacitance near 0.3 pF} 690 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 910 0 0 {name=MPD1
L=0.15
W=1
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
C {devices/lab_pin.sym} 600 880 0 1 {name=l53 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 560 910 0 0 {name=l54 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 600 940 0 1 {name=l55 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 600 910 0 1 {name=l56 sig_type=std_logic lab=DVDD}
T {only holds DP high} 690 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1060 0 0 {name=MN1
L=0.15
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
C {devices/lab_pin.sym} 600 1030 0 1 {name=l57 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 560 1060 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 600 1090 0 1 {name=l59 sig_type=std_logic lab=DP_MID}
C {devices/lab_pin.sym} 600 1060 0 1 {name=l60 sig_type=std_logic lab=DVSS}
T {CLK next to the output, 0.11 ns fall at ss_cold} 690 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1210 0 0 {name=MND1
L=0.15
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
C {devices/lab_pin.sym} 600 1180 0 1 {name=l61 sig_type=std_logic lab=DP_MID}
C {devices/lab_pin.sym} 560 1210 0 0 {name=l62 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 600 1240 0 1 {name=l63 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 600 1210 0 1 {name=l64 sig_type=std_logic lab=DVSS}
T {same width as the series CLK device} 690 1200 0 0 0.2 0.2 {}
T {DN stage, NAND of CLK and Q} 1040 660 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 760 0 0 {name=MP2
L=0.15
W=8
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
C {devices/lab_pin.sym} 1120 730 0 1 {name=l65 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l67 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1120 760 0 1 {name=l68 sig_type=std_logic lab=DVDD}
T {8 um so the held gate keeps the pin capacitance near 0.3 pF} 1210 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 910 0 0 {name=MPD2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1120 880 0 1 {name=l69 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1080 910 0 0 {name=l70 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1120 940 0 1 {name=l71 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l72 sig_type=std_logic lab=DVDD}
T {only holds DN high} 1210 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MN2
L=0.15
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
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l73 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1080 1060 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l75 sig_type=std_logic lab=DN_MID}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l76 sig_type=std_logic lab=DVSS}
T {CLK next to the output, 0.11 ns fall at ss_cold} 1210 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1210 0 0 {name=MND2
L=0.15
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
C {devices/lab_pin.sym} 1120 1180 0 1 {name=l77 sig_type=std_logic lab=DN_MID}
C {devices/lab_pin.sym} 1080 1210 0 0 {name=l78 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1120 1240 0 1 {name=l79 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1120 1210 0 1 {name=l80 sig_type=std_logic lab=DVSS}
T {same width as the series CLK device} 1210 1200 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 1440 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 60 1480 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} 60 1680 0 0 {name=p7 lab=CLKM}
C {devices/opin.sym} 60 1520 0 0 {name=p3 lab=DP}
C {devices/opin.sym} 60 1560 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} 60 1600 0 0 {name=p5 lab=DVDD}
C {devices/iopin.sym} 60 1640 0 0 {name=p6 lab=DVSS}
