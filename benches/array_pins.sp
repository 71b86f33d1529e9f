Current array output pin capacitance in the zero half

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

* clock held low through its 50 ohm source, so every latch holds both switch gates high
vclock clock_source 0 0
rclock clock_source clk 50
xclock clk clkd clkm dvdd 0 clock_buffer
vdata data 0 0
rdata0 data d0 50
rdata1 data d1 50
rdata2 data d2 50
rdata3 data d3 50
rdata4 data d4 50
rdata5 data d5 50
rdata6 data d6 50
rdata7 data d7 50
rdata8 data d8 50
rdata9 data d9 50
rdata10 data d10 50
rdata11 data d11 50
rdata12 data d12 50
rdata13 data d13 50
rdata14 data d14 50
rdata15 data d15 50
rdata16 data d16 50
rdata17 data d17 50
rdata18 data d18 50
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
xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn 0 current_array

* test sources hold both pins 0.1 V below AVDD, where the zero half leaves them
vtest_p outp 0 dc {vdd - 0.1} ac 1
vtest_n outn 0 dc {vdd - 0.1} ac 0

.ac dec 10 10meg 1g
.control
run
let pin_p = -imag(i(vtest_p)) / (2 * pi * frequency) * 1e15
let coupling = imag(i(vtest_n)) / (2 * pi * frequency) * 1e15
meas ac pin_outp_ff find pin_p at=100meg
meas ac coupling_ff find coupling at=100meg

* swap the test signal to OUTN
alter @vtest_p[acmag] = 0
alter @vtest_n[acmag] = 1
run
let pin_n = -imag(i(vtest_n)) / (2 * pi * frequency) * 1e15
meas ac pin_outn_ff find pin_n at=100meg
.endc
.end
