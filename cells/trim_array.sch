v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {glorz trim array} 0 -120 0 0 0.5 0.5 {}
T {quarter-LSB sources} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS0
L=7.3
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
C {devices/lab_pin.sym} 120 70 0 1 {name=lMS0d lab=N0}
C {devices/lab_pin.sym} 80 100 0 0 {name=lMS0g lab=VBN}
C {devices/lab_pin.sym} 120 130 0 1 {name=lMS0s lab=AVSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=lMS0b lab=AVSS}
T {W of an array unit, L for LSB/4 at VBN} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MS1[1:0]
L=7.3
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
C {devices/lab_pin.sym} 420 70 0 1 {name=lMS110d lab=N1}
C {devices/lab_pin.sym} 380 100 0 0 {name=lMS110g lab=VBN}
C {devices/lab_pin.sym} 420 130 0 1 {name=lMS110s lab=AVSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=lMS110b lab=AVSS}
T {unit repeated, 2 for TRIM1} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS2[3:0]
L=7.3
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
C {devices/lab_pin.sym} 720 70 0 1 {name=lMS230d lab=N2}
C {devices/lab_pin.sym} 680 100 0 0 {name=lMS230g lab=VBN}
C {devices/lab_pin.sym} 720 130 0 1 {name=lMS230s lab=AVSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=lMS230b lab=AVSS}
T {unit repeated, 4 for TRIM2} 740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MS3[7:0]
L=7.3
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=lMS370d lab=N3}
C {devices/lab_pin.sym} 980 100 0 0 {name=lMS370g lab=VBN}
C {devices/lab_pin.sym} 1020 130 0 1 {name=lMS370s lab=AVSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=lMS370b lab=AVSS}
T {unit repeated, 8 for TRIM3} 1040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MC0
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
C {devices/lab_pin.sym} 120 -50 0 1 {name=lMC0d lab=C0}
C {devices/lab_pin.sym} 80 -20 0 0 {name=lMC0g lab=VBC}
C {devices/lab_pin.sym} 120 10 0 1 {name=lMC0s lab=N0}
C {devices/lab_pin.sym} 120 -20 0 1 {name=lMC0b lab=AVSS}
T {cascode at the array's current density} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MC1
L=0.5
W=2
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
C {devices/lab_pin.sym} 420 -50 0 1 {name=lMC1d lab=C1}
C {devices/lab_pin.sym} 380 -20 0 0 {name=lMC1g lab=VBC}
C {devices/lab_pin.sym} 420 10 0 1 {name=lMC1s lab=N1}
C {devices/lab_pin.sym} 420 -20 0 1 {name=lMC1b lab=AVSS}
T {cascode, twice MC0} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=MC2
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
C {devices/lab_pin.sym} 720 -50 0 1 {name=lMC2d lab=C2}
C {devices/lab_pin.sym} 680 -20 0 0 {name=lMC2g lab=VBC}
C {devices/lab_pin.sym} 720 10 0 1 {name=lMC2s lab=N2}
C {devices/lab_pin.sym} 720 -20 0 1 {name=lMC2b lab=AVSS}
T {cascode, 4 times MC0} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=MC3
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
C {devices/lab_pin.sym} 1020 -50 0 1 {name=lMC3d lab=C3}
C {devices/lab_pin.sym} 980 -20 0 0 {name=lMC3g lab=VBC}
C {devices/lab_pin.sym} 1020 10 0 1 {name=lMC3s lab=N3}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=lMC3b lab=AVSS}
T {cascode, 8 times MC0} 1040 -10 0 0 0.2 0.2 {}
T {half-step cell, on only for the rounding decision} 1300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MSH1
L=7.3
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
C {devices/lab_pin.sym} 1320 70 0 1 {name=lMSH1d lab=N4}
C {devices/lab_pin.sym} 1280 100 0 0 {name=lMSH1g lab=VBN}
C {devices/lab_pin.sym} 1320 130 0 1 {name=lMSH1s lab=NH}
C {devices/lab_pin.sym} 1320 100 0 1 {name=lMSH1b lab=AVSS}
T {two units in series for LSB/8, half step} 1340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MSH0
L=7.3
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
C {devices/lab_pin.sym} 1320 190 0 1 {name=lMSH0d lab=NH}
C {devices/lab_pin.sym} 1280 220 0 0 {name=lMSH0g lab=VBN}
C {devices/lab_pin.sym} 1320 250 0 1 {name=lMSH0s lab=AVSS}
C {devices/lab_pin.sym} 1320 220 0 1 {name=lMSH0b lab=AVSS}
T {lower unit of the series pair} 1340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=MC4
L=0.5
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
C {devices/lab_pin.sym} 1320 -50 0 1 {name=lMC4d lab=C4}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=lMC4g lab=VBC}
C {devices/lab_pin.sym} 1320 10 0 1 {name=lMC4s lab=N4}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=lMC4b lab=AVSS}
T {cascode, half of MC0} 1340 -10 0 0 0.2 0.2 {}
T {three-way steering} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MP[4:0]
L=0.3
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
C {devices/lab_pin.sym} 120 270 0 1 {name=lMP30d lab=OUTP,OUTP,OUTP,OUTP,OUTP}
C {devices/lab_pin.sym} 80 300 0 0 {name=lMP30g lab=GP4,GP3,GP2,GP1,GP0}
C {devices/lab_pin.sym} 120 330 0 1 {name=lMP30s lab=C4,C3,C2,C1,C0}
C {devices/lab_pin.sym} 120 300 0 1 {name=lMP30b lab=AVSS}
T {to OUTP, 0.3 um long as the array switches} 140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN[4:0]
L=0.3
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
C {devices/lab_pin.sym} 420 270 0 1 {name=lMN30d lab=OUTN,OUTN,OUTN,OUTN,OUTN}
C {devices/lab_pin.sym} 380 300 0 0 {name=lMN30g lab=GN4,GN3,GN2,GN1,GN0}
C {devices/lab_pin.sym} 420 330 0 1 {name=lMN30s lab=C4,C3,C2,C1,C0}
C {devices/lab_pin.sym} 420 300 0 1 {name=lMN30b lab=AVSS}
T {to OUTN, matched to MP} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MA[4:0]
L=0.3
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
C {devices/lab_pin.sym} 720 270 0 1 {name=lMA30d lab=AVDD,AVDD,AVDD,AVDD,AVDD}
C {devices/lab_pin.sym} 680 300 0 0 {name=lMA30g lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 720 330 0 1 {name=lMA30s lab=C4,C3,C2,C1,C0}
C {devices/lab_pin.sym} 720 300 0 1 {name=lMA30b lab=AVSS}
T {parks the current on AVDD} 740 310 0 0 0.2 0.2 {}
T {steering gates on DVDD} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MGAP0[4:0]
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 120 530 0 1 {name=lMGAP030d lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 80 500 0 0 {name=lMGAP030g lab=ZERO}
C {devices/lab_pin.sym} 120 470 0 1 {name=lMGAP030s lab=DVDD}
C {devices/lab_pin.sym} 120 500 0 1 {name=lMGAP030b lab=DVDD}
T {NAND pull-up} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MGAP1[4:0]
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 420 530 0 1 {name=lMGAP130d lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 380 500 0 0 {name=lMGAP130g lab=TRIM_HALF,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 420 470 0 1 {name=lMGAP130s lab=DVDD}
C {devices/lab_pin.sym} 420 500 0 1 {name=lMGAP130b lab=DVDD}
T {NAND pull-up} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MGAN0[4:0]
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 120 590 0 1 {name=lMGAN030d lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 80 620 0 0 {name=lMGAN030g lab=ZERO}
C {devices/lab_pin.sym} 120 650 0 1 {name=lMGAN030s lab=X4,X3,X2,X1,X0}
C {devices/lab_pin.sym} 120 620 0 1 {name=lMGAN030b lab=DVSS}
T {NAND stack, doubled for two in series} 140 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MGAN1[4:0]
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 420 590 0 1 {name=lMGAN130d lab=X4,X3,X2,X1,X0}
C {devices/lab_pin.sym} 380 620 0 0 {name=lMGAN130g lab=TRIM_HALF,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 420 650 0 1 {name=lMGAN130s lab=DVSS}
C {devices/lab_pin.sym} 420 620 0 1 {name=lMGAN130b lab=DVSS}
T {NAND stack} 440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MGPP0[4:0]
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 720 530 0 1 {name=lMGPP030d lab=Y4,Y3,Y2,Y1,Y0}
C {devices/lab_pin.sym} 680 500 0 0 {name=lMGPP030g lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 720 470 0 1 {name=lMGPP030s lab=DVDD}
C {devices/lab_pin.sym} 720 500 0 1 {name=lMGPP030b lab=DVDD}
T {NOR stack, 4x for two pfets in series} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MGPP1[4:0]
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1020 530 0 1 {name=lMGPP130d lab=GP4,GP3,GP2,GP1,GP0}
C {devices/lab_pin.sym} 980 500 0 0 {name=lMGPP130g lab=TRIM4_B}
C {devices/lab_pin.sym} 1020 470 0 1 {name=lMGPP130s lab=Y4,Y3,Y2,Y1,Y0}
C {devices/lab_pin.sym} 1020 500 0 1 {name=lMGPP130b lab=DVDD}
T {NOR stack} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MGPN0[4:0]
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
C {devices/lab_pin.sym} 720 590 0 1 {name=lMGPN030d lab=GP4,GP3,GP2,GP1,GP0}
C {devices/lab_pin.sym} 680 620 0 0 {name=lMGPN030g lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 720 650 0 1 {name=lMGPN030s lab=DVSS}
C {devices/lab_pin.sym} 720 620 0 1 {name=lMGPN030b lab=DVSS}
T {minimum, light load} 740 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MGPN1[4:0]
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
C {devices/lab_pin.sym} 1020 590 0 1 {name=lMGPN130d lab=GP4,GP3,GP2,GP1,GP0}
C {devices/lab_pin.sym} 980 620 0 0 {name=lMGPN130g lab=TRIM4_B}
C {devices/lab_pin.sym} 1020 650 0 1 {name=lMGPN130s lab=DVSS}
C {devices/lab_pin.sym} 1020 620 0 1 {name=lMGPN130b lab=DVSS}
T {minimum, light load} 1040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MGNP0[4:0]
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1320 530 0 1 {name=lMGNP030d lab=Z4,Z3,Z2,Z1,Z0}
C {devices/lab_pin.sym} 1280 500 0 0 {name=lMGNP030g lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 1320 470 0 1 {name=lMGNP030s lab=DVDD}
C {devices/lab_pin.sym} 1320 500 0 1 {name=lMGNP030b lab=DVDD}
T {NOR stack, 4x for two pfets in series} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MGNP1[4:0]
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1620 530 0 1 {name=lMGNP130d lab=GN4,GN3,GN2,GN1,GN0}
C {devices/lab_pin.sym} 1580 500 0 0 {name=lMGNP130g lab=TRIM4}
C {devices/lab_pin.sym} 1620 470 0 1 {name=lMGNP130s lab=Z4,Z3,Z2,Z1,Z0}
C {devices/lab_pin.sym} 1620 500 0 1 {name=lMGNP130b lab=DVDD}
T {NOR stack} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=MGNN0[4:0]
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
C {devices/lab_pin.sym} 1320 590 0 1 {name=lMGNN030d lab=GN4,GN3,GN2,GN1,GN0}
C {devices/lab_pin.sym} 1280 620 0 0 {name=lMGNN030g lab=GA4,GA3,GA2,GA1,GA0}
C {devices/lab_pin.sym} 1320 650 0 1 {name=lMGNN030s lab=DVSS}
C {devices/lab_pin.sym} 1320 620 0 1 {name=lMGNN030b lab=DVSS}
T {minimum, light load} 1340 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=MGNN1[4:0]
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
C {devices/lab_pin.sym} 1620 590 0 1 {name=lMGNN130d lab=GN4,GN3,GN2,GN1,GN0}
C {devices/lab_pin.sym} 1580 620 0 0 {name=lMGNN130g lab=TRIM4}
C {devices/lab_pin.sym} 1620 650 0 1 {name=lMGNN130s lab=DVSS}
C {devices/lab_pin.sym} 1620 620 0 1 {name=lMGNN130b lab=DVSS}
T {minimum, light load} 1640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MIP
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1320 330 0 1 {name=lMIPd lab=TRIM4_B}
C {devices/lab_pin.sym} 1280 300 0 0 {name=lMIPg lab=TRIM4}
C {devices/lab_pin.sym} 1320 270 0 1 {name=lMIPs lab=DVDD}
C {devices/lab_pin.sym} 1320 300 0 1 {name=lMIPb lab=DVDD}
T {sign inverter, drives 8 gates} 1340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1320 390 0 1 {name=lMINd lab=TRIM4_B}
C {devices/lab_pin.sym} 1280 420 0 0 {name=lMINg lab=TRIM4}
C {devices/lab_pin.sym} 1320 450 0 1 {name=lMINs lab=DVSS}
C {devices/lab_pin.sym} 1320 420 0 1 {name=lMINb lab=DVSS}
T {sign inverter} 1340 430 0 0 0.2 0.2 {}
C {devices/ipin.sym} 1800 100 0 0 {name=p1 lab=TRIM0}
C {devices/ipin.sym} 1800 130 0 0 {name=p2 lab=TRIM1}
C {devices/ipin.sym} 1800 160 0 0 {name=p3 lab=TRIM2}
C {devices/ipin.sym} 1800 190 0 0 {name=p4 lab=TRIM3}
C {devices/ipin.sym} 1800 220 0 0 {name=p5 lab=TRIM4}
C {devices/ipin.sym} 1800 250 0 0 {name=p15 lab=TRIM_HALF}
C {devices/ipin.sym} 1800 265 0 0 {name=p6 lab=ZERO}
C {devices/ipin.sym} 1800 280 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} 1800 310 0 0 {name=p8 lab=VBC}
C {devices/iopin.sym} 1800 340 0 0 {name=p9 lab=OUTP}
C {devices/iopin.sym} 1800 370 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} 1800 400 0 0 {name=p11 lab=AVDD}
C {devices/iopin.sym} 1800 430 0 0 {name=p12 lab=AVSS}
C {devices/iopin.sym} 1800 460 0 0 {name=p13 lab=DVDD}
C {devices/iopin.sym} 1800 490 0 0 {name=p14 lab=DVSS}
T {GA = NAND(ZERO, TRIMk) parks the cell; GP = GA nor TRIM4_B; GN = GA nor TRIM4} 0 720 0 0 0.25 0.25 {}
