* glorz model fit: static levels of the array and the trim array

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

* array, bias and trim array, created first as in the top cell, because ngspice draws mismatch
* per device in creation order; the sensor's bias goes into its nfet diode
xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn 0 current_array
xbias iref 0 vbn vbc ibsense avdd 0 bias_gen
xtrim trim0 trim1 trim2 trim3 trim4 trim_half zero vbn vbc outp outn avdd 0 dvdd 0 trim_array
xsense_diode ibsense ibsense 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Rows of the sweep source vrow:
*   0 to 18   segment s alone in the data half, the rest at code 0
*   19, 20    codes 0 and 255
*   21 to 39  cell s-21 with both switch gates high, the rest at code 0
*   40        zero half at trim code 0 (TRIM4 low)
*   41 to 45  zero half, TRIM4 high, magnitude bit 0 to 3 or the half step alone
*   46        zero half, TRIM4 high, magnitude 0
*   47 to 51  zero half, TRIM4 low, magnitude bit 0 to 3 or the half step alone
vrow row 0 0

* gate drivers on DVDD; an inverter input low drives its switch gate high
bdrive_p0 in_p0 0 v={vddd}*((abs(v(row)-0)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-21)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n0 in_n0 0 v={vddd}*((abs(v(row)-0)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p1 in_p1 0 v={vddd}*((abs(v(row)-1)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-22)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n1 in_n1 0 v={vddd}*((abs(v(row)-1)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p2 in_p2 0 v={vddd}*((abs(v(row)-2)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-23)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n2 in_n2 0 v={vddd}*((abs(v(row)-2)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p3 in_p3 0 v={vddd}*((abs(v(row)-3)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-24)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n3 in_n3 0 v={vddd}*((abs(v(row)-3)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p4 in_p4 0 v={vddd}*((abs(v(row)-4)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-25)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n4 in_n4 0 v={vddd}*((abs(v(row)-4)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p5 in_p5 0 v={vddd}*((abs(v(row)-5)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-26)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n5 in_n5 0 v={vddd}*((abs(v(row)-5)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p6 in_p6 0 v={vddd}*((abs(v(row)-6)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-27)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n6 in_n6 0 v={vddd}*((abs(v(row)-6)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p7 in_p7 0 v={vddd}*((abs(v(row)-7)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-28)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n7 in_n7 0 v={vddd}*((abs(v(row)-7)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p8 in_p8 0 v={vddd}*((abs(v(row)-8)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-29)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n8 in_n8 0 v={vddd}*((abs(v(row)-8)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p9 in_p9 0 v={vddd}*((abs(v(row)-9)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-30)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n9 in_n9 0 v={vddd}*((abs(v(row)-9)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p10 in_p10 0 v={vddd}*((abs(v(row)-10)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-31)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n10 in_n10 0 v={vddd}*((abs(v(row)-10)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p11 in_p11 0 v={vddd}*((abs(v(row)-11)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-32)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n11 in_n11 0 v={vddd}*((abs(v(row)-11)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p12 in_p12 0 v={vddd}*((abs(v(row)-12)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-33)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n12 in_n12 0 v={vddd}*((abs(v(row)-12)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p13 in_p13 0 v={vddd}*((abs(v(row)-13)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-34)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n13 in_n13 0 v={vddd}*((abs(v(row)-13)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p14 in_p14 0 v={vddd}*((abs(v(row)-14)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-35)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n14 in_n14 0 v={vddd}*((abs(v(row)-14)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p15 in_p15 0 v={vddd}*((abs(v(row)-15)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-36)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n15 in_n15 0 v={vddd}*((abs(v(row)-15)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p16 in_p16 0 v={vddd}*((abs(v(row)-16)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-37)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n16 in_n16 0 v={vddd}*((abs(v(row)-16)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p17 in_p17 0 v={vddd}*((abs(v(row)-17)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-38)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n17 in_n17 0 v={vddd}*((abs(v(row)-17)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
bdrive_p18 in_p18 0 v={vddd}*((abs(v(row)-18)<0.5 || abs(v(row)-20)<0.5 || abs(v(row)-39)<0.5 || v(row)>39.5) ? 0 : 1)
bdrive_n18 in_n18 0 v={vddd}*((abs(v(row)-18)<0.5 || abs(v(row)-20)<0.5) ? 1 : 0)
xgate_p0 in_p0 0 0 dvdd dvdd dp0 sky130_fd_sc_hd__inv_4
xgate_n0 in_n0 0 0 dvdd dvdd dn0 sky130_fd_sc_hd__inv_4
xgate_p1 in_p1 0 0 dvdd dvdd dp1 sky130_fd_sc_hd__inv_4
xgate_n1 in_n1 0 0 dvdd dvdd dn1 sky130_fd_sc_hd__inv_4
xgate_p2 in_p2 0 0 dvdd dvdd dp2 sky130_fd_sc_hd__inv_4
xgate_n2 in_n2 0 0 dvdd dvdd dn2 sky130_fd_sc_hd__inv_4
xgate_p3 in_p3 0 0 dvdd dvdd dp3 sky130_fd_sc_hd__inv_4
xgate_n3 in_n3 0 0 dvdd dvdd dn3 sky130_fd_sc_hd__inv_4
xgate_p4 in_p4 0 0 dvdd dvdd dp4 sky130_fd_sc_hd__inv_4
xgate_n4 in_n4 0 0 dvdd dvdd dn4 sky130_fd_sc_hd__inv_4
xgate_p5 in_p5 0 0 dvdd dvdd dp5 sky130_fd_sc_hd__inv_4
xgate_n5 in_n5 0 0 dvdd dvdd dn5 sky130_fd_sc_hd__inv_4
xgate_p6 in_p6 0 0 dvdd dvdd dp6 sky130_fd_sc_hd__inv_4
xgate_n6 in_n6 0 0 dvdd dvdd dn6 sky130_fd_sc_hd__inv_4
xgate_p7 in_p7 0 0 dvdd dvdd dp7 sky130_fd_sc_hd__inv_4
xgate_n7 in_n7 0 0 dvdd dvdd dn7 sky130_fd_sc_hd__inv_4
xgate_p8 in_p8 0 0 dvdd dvdd dp8 sky130_fd_sc_hd__inv_4
xgate_n8 in_n8 0 0 dvdd dvdd dn8 sky130_fd_sc_hd__inv_4
xgate_p9 in_p9 0 0 dvdd dvdd dp9 sky130_fd_sc_hd__inv_4
xgate_n9 in_n9 0 0 dvdd dvdd dn9 sky130_fd_sc_hd__inv_4
xgate_p10 in_p10 0 0 dvdd dvdd dp10 sky130_fd_sc_hd__inv_4
xgate_n10 in_n10 0 0 dvdd dvdd dn10 sky130_fd_sc_hd__inv_4
xgate_p11 in_p11 0 0 dvdd dvdd dp11 sky130_fd_sc_hd__inv_4
xgate_n11 in_n11 0 0 dvdd dvdd dn11 sky130_fd_sc_hd__inv_4
xgate_p12 in_p12 0 0 dvdd dvdd dp12 sky130_fd_sc_hd__inv_4
xgate_n12 in_n12 0 0 dvdd dvdd dn12 sky130_fd_sc_hd__inv_4
xgate_p13 in_p13 0 0 dvdd dvdd dp13 sky130_fd_sc_hd__inv_4
xgate_n13 in_n13 0 0 dvdd dvdd dn13 sky130_fd_sc_hd__inv_4
xgate_p14 in_p14 0 0 dvdd dvdd dp14 sky130_fd_sc_hd__inv_4
xgate_n14 in_n14 0 0 dvdd dvdd dn14 sky130_fd_sc_hd__inv_4
xgate_p15 in_p15 0 0 dvdd dvdd dp15 sky130_fd_sc_hd__inv_4
xgate_n15 in_n15 0 0 dvdd dvdd dn15 sky130_fd_sc_hd__inv_4
xgate_p16 in_p16 0 0 dvdd dvdd dp16 sky130_fd_sc_hd__inv_4
xgate_n16 in_n16 0 0 dvdd dvdd dn16 sky130_fd_sc_hd__inv_4
xgate_p17 in_p17 0 0 dvdd dvdd dp17 sky130_fd_sc_hd__inv_4
xgate_n17 in_n17 0 0 dvdd dvdd dn17 sky130_fd_sc_hd__inv_4
xgate_p18 in_p18 0 0 dvdd dvdd dp18 sky130_fd_sc_hd__inv_4
xgate_n18 in_n18 0 0 dvdd dvdd dn18 sky130_fd_sc_hd__inv_4

* trim code and zero-half drivers
bzero in_zero 0 v={vddd}*(v(row)>39.5 ? 0 : 1)
xzero in_zero 0 0 dvdd dvdd zero sky130_fd_sc_hd__inv_4
bcode4 in4 0 v={vddd}*((v(row)>40.5 && v(row)<46.5) ? 0 : 1)
xcode4 in4 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__inv_2
bcode0 in0 0 v={vddd}*((abs(v(row)-41)<0.5 || abs(v(row)-47)<0.5) ? 0 : 1)
xcode0 in0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__inv_2
bcode1 in1 0 v={vddd}*((abs(v(row)-42)<0.5 || abs(v(row)-48)<0.5) ? 0 : 1)
xcode1 in1 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__inv_2
bcode2 in2 0 v={vddd}*((abs(v(row)-43)<0.5 || abs(v(row)-49)<0.5) ? 0 : 1)
xcode2 in2 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__inv_2
bcode3 in3 0 v={vddd}*((abs(v(row)-44)<0.5 || abs(v(row)-50)<0.5) ? 0 : 1)
xcode3 in3 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__inv_2
bcode5 in5 0 v={vddd}*((abs(v(row)-45)<0.5 || abs(v(row)-51)<0.5) ? 0 : 1)
xcode5 in5 0 0 dvdd dvdd trim_half sky130_fd_sc_hd__inv_2

.dc vrow 0 51 1
.save v(outp) v(outn)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata levels.dat v(outp) v(outn)
.endc
