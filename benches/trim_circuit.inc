* glorz trim testbench circuit

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* reference current, taken from the analog supply
iref avdd iref 62.75u

* board load: 50 ohm to AVDD on each pin, 1 pF of pad and trace, and the transformer's 100 ohm
rload_p avdd outp 50
rload_n avdd outn 50
rload_d outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p

* bias, array and trim in the zero half: every switch gate and ZERO high
xbias iref 0 vbn vbc ibsense avdd 0 bias_gen
xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn 0 current_array
xtrim trim0 trim1 trim2 trim3 trim4 trim_half zero vbn vbc outp outn avdd 0 dvdd 0 trim_array
xsense_diode ibsense ibsense 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* gate drivers on DVDD
xgate_p0 0 0 0 dvdd dvdd dp0 sky130_fd_sc_hd__inv_4
xgate_n0 0 0 0 dvdd dvdd dn0 sky130_fd_sc_hd__inv_4
xgate_p1 0 0 0 dvdd dvdd dp1 sky130_fd_sc_hd__inv_4
xgate_n1 0 0 0 dvdd dvdd dn1 sky130_fd_sc_hd__inv_4
xgate_p2 0 0 0 dvdd dvdd dp2 sky130_fd_sc_hd__inv_4
xgate_n2 0 0 0 dvdd dvdd dn2 sky130_fd_sc_hd__inv_4
xgate_p3 0 0 0 dvdd dvdd dp3 sky130_fd_sc_hd__inv_4
xgate_n3 0 0 0 dvdd dvdd dn3 sky130_fd_sc_hd__inv_4
xgate_p4 0 0 0 dvdd dvdd dp4 sky130_fd_sc_hd__inv_4
xgate_n4 0 0 0 dvdd dvdd dn4 sky130_fd_sc_hd__inv_4
xgate_p5 0 0 0 dvdd dvdd dp5 sky130_fd_sc_hd__inv_4
xgate_n5 0 0 0 dvdd dvdd dn5 sky130_fd_sc_hd__inv_4
xgate_p6 0 0 0 dvdd dvdd dp6 sky130_fd_sc_hd__inv_4
xgate_n6 0 0 0 dvdd dvdd dn6 sky130_fd_sc_hd__inv_4
xgate_p7 0 0 0 dvdd dvdd dp7 sky130_fd_sc_hd__inv_4
xgate_n7 0 0 0 dvdd dvdd dn7 sky130_fd_sc_hd__inv_4
xgate_p8 0 0 0 dvdd dvdd dp8 sky130_fd_sc_hd__inv_4
xgate_n8 0 0 0 dvdd dvdd dn8 sky130_fd_sc_hd__inv_4
xgate_p9 0 0 0 dvdd dvdd dp9 sky130_fd_sc_hd__inv_4
xgate_n9 0 0 0 dvdd dvdd dn9 sky130_fd_sc_hd__inv_4
xgate_p10 0 0 0 dvdd dvdd dp10 sky130_fd_sc_hd__inv_4
xgate_n10 0 0 0 dvdd dvdd dn10 sky130_fd_sc_hd__inv_4
xgate_p11 0 0 0 dvdd dvdd dp11 sky130_fd_sc_hd__inv_4
xgate_n11 0 0 0 dvdd dvdd dn11 sky130_fd_sc_hd__inv_4
xgate_p12 0 0 0 dvdd dvdd dp12 sky130_fd_sc_hd__inv_4
xgate_n12 0 0 0 dvdd dvdd dn12 sky130_fd_sc_hd__inv_4
xgate_p13 0 0 0 dvdd dvdd dp13 sky130_fd_sc_hd__inv_4
xgate_n13 0 0 0 dvdd dvdd dn13 sky130_fd_sc_hd__inv_4
xgate_p14 0 0 0 dvdd dvdd dp14 sky130_fd_sc_hd__inv_4
xgate_n14 0 0 0 dvdd dvdd dn14 sky130_fd_sc_hd__inv_4
xgate_p15 0 0 0 dvdd dvdd dp15 sky130_fd_sc_hd__inv_4
xgate_n15 0 0 0 dvdd dvdd dn15 sky130_fd_sc_hd__inv_4
xgate_p16 0 0 0 dvdd dvdd dp16 sky130_fd_sc_hd__inv_4
xgate_n16 0 0 0 dvdd dvdd dn16 sky130_fd_sc_hd__inv_4
xgate_p17 0 0 0 dvdd dvdd dp17 sky130_fd_sc_hd__inv_4
xgate_n17 0 0 0 dvdd dvdd dn17 sky130_fd_sc_hd__inv_4
xgate_p18 0 0 0 dvdd dvdd dp18 sky130_fd_sc_hd__inv_4
xgate_n18 0 0 0 dvdd dvdd dn18 sky130_fd_sc_hd__inv_4
xzero 0 0 0 dvdd dvdd zero sky130_fd_sc_hd__inv_4

* the sweep source vcode applies trim code c: sign TRIM4 = bit 4, magnitude c mod 16, half-step cell = bit 5
vcode code 0 0
bcode0 in0 0 v={vddd}*(1-(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01)))
xcode0 in0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__inv_2
bcode1 in1 0 v={vddd}*(1-(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01)))
xcode1 in1 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__inv_2
bcode2 in2 0 v={vddd}*(1-(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01)))
xcode2 in2 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__inv_2
bcode3 in3 0 v={vddd}*(1-(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01)))
xcode3 in3 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__inv_2
bcode4 in4 0 v={vddd}*(1-(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01)))
xcode4 in4 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__inv_2
bcode5 in5 0 v={vddd}*(1-(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01)))
xcode5 in5 0 0 dvdd dvdd trim_half sky130_fd_sc_hd__inv_2
