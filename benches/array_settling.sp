Current array settling: full-scale steps through the RZ latches into the board load

.include $ROOT/build/netlist/clock_buffer.spice
.include $ROOT/build/netlist/rz_latch.spice
.include $ROOT/build/netlist/bias_gen.spice

* supplies and the reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
iref avdd iref 62.75u

* bias generator with the sensor disabled, its output into the sensor's diode
vsense_en sense_en 0 0
xbias iref sense_en vbn vbc ibsense avdd 0 bias_gen
xsensor_diode ibsense ibsense 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock from a 50 ohm source with 60 ps edges, buffered as in the DAC
vclock clock_source 0 pulse(0 {vddd} 5n 60p 60p 2.44n 5n)
rclock clock_source clk 50
xclock clk clkd clkm dvdd 0 clock_buffer
* estimated clock tree to the latches
cwire_clkd clkd 0 120f
cwire_clkm clkm 0 100f

* code 255 launched after odd edges and code 0 after even ones, 0.25 ns after the edge
vdata launch 0 pulse(0 {vddd} 5.29n 50p 50p 4.95n 10n)
rdata0 launch d0 50
rdata1 launch d1 50
rdata2 launch d2 50
rdata3 launch d3 50
rdata4 launch d4 50
rdata5 launch d5 50
rdata6 launch d6 50
rdata7 launch d7 50
rdata8 launch d8 50
rdata9 launch d9 50
rdata10 launch d10 50
rdata11 launch d11 50
rdata12 launch d12 50
rdata13 launch d13 50
rdata14 launch d14 50
rdata15 launch d15 50
rdata16 launch d16 50
rdata17 launch d17 50
rdata18 launch d18 50

* one latch a cell, and the estimated wire from each latch to its switch gate
xlatch0 d0 clkd clkm dp0 dn0 dvdd 0 rz_latch
xlatch1 d1 clkd clkm dp1 dn1 dvdd 0 rz_latch
xlatch2 d2 clkd clkm dp2 dn2 dvdd 0 rz_latch
xlatch3 d3 clkd clkm dp3 dn3 dvdd 0 rz_latch
xlatch4 d4 clkd clkm dp4 dn4 dvdd 0 rz_latch
xlatch5 d5 clkd clkm dp5 dn5 dvdd 0 rz_latch
xlatch6 d6 clkd clkm dp6 dn6 dvdd 0 rz_latch
xlatch7 d7 clkd clkm dp7 dn7 dvdd 0 rz_latch
xlatch8 d8 clkd clkm dp8 dn8 dvdd 0 rz_latch
xlatch9 d9 clkd clkm dp9 dn9 dvdd 0 rz_latch
xlatch10 d10 clkd clkm dp10 dn10 dvdd 0 rz_latch
xlatch11 d11 clkd clkm dp11 dn11 dvdd 0 rz_latch
xlatch12 d12 clkd clkm dp12 dn12 dvdd 0 rz_latch
xlatch13 d13 clkd clkm dp13 dn13 dvdd 0 rz_latch
xlatch14 d14 clkd clkm dp14 dn14 dvdd 0 rz_latch
xlatch15 d15 clkd clkm dp15 dn15 dvdd 0 rz_latch
xlatch16 d16 clkd clkm dp16 dn16 dvdd 0 rz_latch
xlatch17 d17 clkd clkm dp17 dn17 dvdd 0 rz_latch
xlatch18 d18 clkd clkm dp18 dn18 dvdd 0 rz_latch
cwire_dp0 dp0 0 8f
cwire_dn0 dn0 0 8f
cwire_dp1 dp1 0 8f
cwire_dn1 dn1 0 8f
cwire_dp2 dp2 0 8f
cwire_dn2 dn2 0 8f
cwire_dp3 dp3 0 8f
cwire_dn3 dn3 0 8f
cwire_dp4 dp4 0 8f
cwire_dn4 dn4 0 8f
cwire_dp5 dp5 0 8f
cwire_dn5 dn5 0 8f
cwire_dp6 dp6 0 8f
cwire_dn6 dn6 0 8f
cwire_dp7 dp7 0 8f
cwire_dn7 dn7 0 8f
cwire_dp8 dp8 0 8f
cwire_dn8 dn8 0 8f
cwire_dp9 dp9 0 8f
cwire_dn9 dn9 0 8f
cwire_dp10 dp10 0 8f
cwire_dn10 dn10 0 8f
cwire_dp11 dp11 0 8f
cwire_dn11 dn11 0 8f
cwire_dp12 dp12 0 8f
cwire_dn12 dn12 0 8f
cwire_dp13 dp13 0 8f
cwire_dn13 dn13 0 8f
cwire_dp14 dp14 0 8f
cwire_dn14 dn14 0 8f
cwire_dp15 dp15 0 8f
cwire_dn15 dn15 0 8f
cwire_dp16 dp16 0 8f
cwire_dn16 dn16 0 8f
cwire_dp17 dp17 0 8f
cwire_dn17 dn17 0 8f
cwire_dp18 dp18 0 8f
cwire_dn18 dn18 0 8f

xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn 0 current_array

* board load: 50 ohm to AVDD on each pin, 1 pF of pad and trace, and the transformer's 100 ohm
rload_p avdd outp 50
rload_n avdd outn 50
rload_d outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p

.tran 5p 52n 0 50p
.save v(clk) v(outp) v(outn) v(dvdd)
.control
run
linearize v(clk) v(outp) v(outn) v(dvdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settling.dat v(clk) v(outp) v(outn) v(dvdd)
.endc
.end
