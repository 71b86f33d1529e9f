v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} 0 -120 0 0 0.5 0.5 {}
T {delay stage for the data half} -1040 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -980 60 0 0 {name=MD1P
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
C {devices/lab_pin.sym} -960 30 0 1 {name=l20 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -1000 60 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -960 90 0 1 {name=l22 sig_type=std_logic lab=CLK_SLOW_B}
C {devices/lab_pin.sym} -960 60 0 1 {name=l23 sig_type=std_logic lab=DVDD}
T {small input, 1 ps RC on the 50 ohm pin} -870 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -980 210 0 0 {name=MD1N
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
C {devices/lab_pin.sym} -960 180 0 1 {name=l24 sig_type=std_logic lab=CLK_SLOW_B}
C {devices/lab_pin.sym} -1000 210 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -960 240 0 1 {name=l26 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -960 210 0 1 {name=l27 sig_type=std_logic lab=DVSS}
T {small input, 1 ps RC on the 50 ohm pin} -870 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 60 0 0 {name=MD2P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 30 0 1 {name=l28 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -480 60 0 0 {name=l29 sig_type=std_logic lab=CLK_SLOW_B}
C {devices/lab_pin.sym} -440 90 0 1 {name=l30 sig_type=std_logic lab=CLK_DELAYED}
C {devices/lab_pin.sym} -440 60 0 1 {name=l31 sig_type=std_logic lab=DVDD}
T {fanout 5; with MD1 it holds the data half back so that the sensor hold opens first} -350 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 210 0 0 {name=MD2N
L=0.15
W=1.5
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
C {devices/lab_pin.sym} -440 180 0 1 {name=l32 sig_type=std_logic lab=CLK_DELAYED}
C {devices/lab_pin.sym} -480 210 0 0 {name=l33 sig_type=std_logic lab=CLK_SLOW_B}
C {devices/lab_pin.sym} -440 240 0 1 {name=l34 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -440 210 0 1 {name=l35 sig_type=std_logic lab=DVSS}
T {fanout 5; with MD1 it holds the data half back so that the sensor hold opens first} -350 200 0 0 0.2 0.2 {}
T {input stage} 0 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=M1P
L=0.15
W=16
nf=4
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
C {devices/lab_pin.sym} 40 60 0 0 {name=l2 sig_type=std_logic lab=CLK_DELAYED}
C {devices/lab_pin.sym} 80 90 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=DVDD}
T {fanout near 4} 170 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 210 0 0 {name=M1N
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 40 210 0 0 {name=l6 sig_type=std_logic lab=CLK_DELAYED}
C {devices/lab_pin.sym} 80 240 0 1 {name=l7 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 80 210 0 1 {name=l8 sig_type=std_logic lab=DVSS}
T {fanout near 4} 170 200 0 0 0.2 0.2 {}
T {output stage} 520 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 60 0 0 {name=M2P
L=0.15
W=64
nf=16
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l9 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 560 60 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 600 90 0 1 {name=l11 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 600 60 0 1 {name=l12 sig_type=std_logic lab=DVDD}
T {20 latches and 170 fF, 0.18 ns at ss_cold} 690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 210 0 0 {name=M2N
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 600 180 0 1 {name=l13 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 560 210 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 600 240 0 1 {name=l15 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 600 210 0 1 {name=l16 sig_type=std_logic lab=DVSS}
T {20 latches and 170 fF, 0.18 ns at ss_cold} 690 200 0 0 0.2 0.2 {}
T {capture clock for the latches' masters} -1040 360 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -980 460 0 0 {name=MEP
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} -960 430 0 1 {name=l100 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -1000 460 0 0 {name=l101 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -960 490 0 1 {name=l102 sig_type=std_logic lab=CLK_EARLY_B}
C {devices/lab_pin.sym} -960 460 0 1 {name=l103 sig_type=std_logic lab=DVDD}
T {12/6 um: fanout 2.4 into the 32/12 um NAND input, 18 um of gate on the 50 ohm pin} -870 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -980 610 0 0 {name=MEN
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} -960 580 0 1 {name=l104 sig_type=std_logic lab=CLK_EARLY_B}
C {devices/lab_pin.sym} -1000 610 0 0 {name=l105 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -960 640 0 1 {name=l106 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -960 610 0 1 {name=l107 sig_type=std_logic lab=DVSS}
T {12/6 um: fanout 2.4 into the 32/12 um NAND input, 18 um of gate on the 50 ohm pin} -870 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 460 0 0 {name=MFP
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
C {devices/lab_pin.sym} -440 430 0 1 {name=l108 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -480 460 0 0 {name=l109 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -440 490 0 1 {name=l110 sig_type=std_logic lab=CLKD_LATE_B}
C {devices/lab_pin.sym} -440 460 0 1 {name=l111 sig_type=std_logic lab=DVDD}
T {2/1 um, one small load on CLKD; slow into the 16/12 um NAND input on purpose, so CLKM falls only after CLKD} -350 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 610 0 0 {name=MFN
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
C {devices/lab_pin.sym} -440 580 0 1 {name=l112 sig_type=std_logic lab=CLKD_LATE_B}
C {devices/lab_pin.sym} -480 610 0 0 {name=l113 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -440 640 0 1 {name=l114 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -440 610 0 1 {name=l115 sig_type=std_logic lab=DVSS}
T {2/1 um, one small load on CLKD; slow into the 16/12 um NAND input on purpose, so CLKM falls only after CLKD} -350 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 460 0 0 {name=MMP1
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 80 430 0 1 {name=l116 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 40 460 0 0 {name=l117 sig_type=std_logic lab=CLK_EARLY_B}
C {devices/lab_pin.sym} 80 490 0 1 {name=l118 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 80 460 0 1 {name=l119 sig_type=std_logic lab=DVDD}
T {raises CLKM 2 gates after the pin: 20 masters and 100 fF} 170 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 460 0 0 {name=MMP2
L=0.15
W=16
nf=4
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
C {devices/lab_pin.sym} 600 430 0 1 {name=l120 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 560 460 0 0 {name=l121 sig_type=std_logic lab=CLKD_LATE_B}
C {devices/lab_pin.sym} 600 490 0 1 {name=l122 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 600 460 0 1 {name=l123 sig_type=std_logic lab=DVDD}
T {keeps CLKM high until CLKD has fallen} 690 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 610 0 0 {name=MMN1
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 80 580 0 1 {name=l124 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 40 610 0 0 {name=l125 sig_type=std_logic lab=CLK_EARLY_B}
C {devices/lab_pin.sym} 80 640 0 1 {name=l126 sig_type=std_logic lab=CLKM_MID}
C {devices/lab_pin.sym} 80 610 0 1 {name=l127 sig_type=std_logic lab=DVSS}
T {series pair, the falling edge is not timed} 170 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 610 0 0 {name=MMN2
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 600 580 0 1 {name=l128 sig_type=std_logic lab=CLKM_MID}
C {devices/lab_pin.sym} 560 610 0 0 {name=l129 sig_type=std_logic lab=CLKD_LATE_B}
C {devices/lab_pin.sym} 600 640 0 1 {name=l130 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 600 610 0 1 {name=l131 sig_type=std_logic lab=DVSS}
T {series pair, the falling edge is not timed} 690 600 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 740 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 60 780 0 0 {name=p2 lab=CLKD}
C {devices/opin.sym} 60 900 0 0 {name=p5 lab=CLKM}
C {devices/iopin.sym} 60 820 0 0 {name=p3 lab=DVDD}
C {devices/iopin.sym} 60 860 0 0 {name=p4 lab=DVSS}
