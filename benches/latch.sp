glorz RZ latch testbench

* switch pair replica
.subckt switch_replica gate_p gate_n avdd
XSP out_p gate_p tail 0 sky130_fd_pr__nfet_01v8 L=0.45 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
XSN out_n gate_n tail 0 sky130_fd_pr__nfet_01v8 L=0.45 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
XTAIL tail bias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
XDIODE bias bias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
* set 251 uA in the tail
RBIAS avdd bias 3.45k
RP avdd out_p 50
RN avdd out_n 50
* add 10 fF of wire to each gate
CWP gate_p 0 10f
CWN gate_n 0 10f
.ends

* switch gates without current
.subckt gate_load gate_p gate_n
XGP 0 gate_p 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
XGN 0 gate_n 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
CWP gate_p 0 10f
CWN gate_n 0 10f
.ends

* power the measured latch on its own
VDVDD dvdd 0 {vddd}
VLATCH dvdd_latch 0 {vddd}
VAVDD avdd 0 {vdd}

* drive the clock pin through 50 ohm
* The clock rises at 1 ns + 5k ns and stops high at 41 ns to test static storage.
VCLK clock_source 0 pwl(
+ 0.9625n 0 1.0375n {vddd} 3.4625n {vddd} 3.5375n 0 5.9625n 0 6.0375n {vddd}
+ 8.4625n {vddd} 8.5375n 0 10.9625n 0 11.0375n {vddd} 13.4625n {vddd} 13.5375n 0
+ 15.9625n 0 16.0375n {vddd} 18.4625n {vddd} 18.5375n 0 20.9625n 0 21.0375n {vddd}
+ 23.4625n {vddd} 23.5375n 0 25.9625n 0 26.0375n {vddd} 28.4625n {vddd} 28.5375n 0
+ 30.9625n 0 31.0375n {vddd} 33.4625n {vddd} 33.5375n 0 35.9625n 0 36.0375n {vddd}
+ 38.4625n {vddd} 38.5375n 0 40.9625n 0 41.0375n {vddd})
RCLK clock_source CLK 50
XBUF CLK CLKD CLKM dvdd 0 clock_buffer

* load the tree with 150 fF of wire (estimate) and the sensor's 20 fF
CWIRE CLKD 0 150f
CWIREM CLKM 0 100f
CSENSE CLKD 0 20f

* launch bits 1 0 1 0 1 1 1 0 at the hold limit
* These data change 0.2 ns after each pin edge, and twice more while the clock is stopped.
VHOLD hold_source 0 pwl(
+ 0n {vddd} 1.1625n {vddd} 1.2375n 0 6.1625n 0
+ 6.2375n {vddd} 11.1625n {vddd} 11.2375n 0 16.1625n 0
+ 16.2375n {vddd} 31.1625n {vddd} 31.2375n 0 60.9625n 0
+ 61.0375n {vddd} 100.9625n {vddd} 101.0375n 0)
RHOLD hold_source hold_d 50

* send the same bits at the setup limit
* These change 0.3 ns before each pin edge, less the few ps that the clock pin's RC adds.
VSETUP setup_source 0 pwl(
+ 0n 0 0.6675n 0 0.7425n {vddd} 5.6675n {vddd}
+ 5.7425n 0 10.6675n 0 10.7425n {vddd} 15.6675n {vddd}
+ 15.7425n 0 20.6675n 0 20.7425n {vddd} 35.6675n {vddd}
+ 35.7425n 0)
RSETUP setup_source setup_d 50

* place both data latches on switch pairs
XL1 hold_d CLKD CLKM DP DN dvdd_latch 0 rz_latch
XS1 DP DN avdd switch_replica
XL2 setup_d CLKD CLKM SDP SDN dvdd 0 rz_latch
XS2 SDP SDN avdd switch_replica

* add the other 18 latches of the clock tree
XL3 dvdd CLKD CLKM P3 N3 dvdd 0 rz_latch
XG3 P3 N3 gate_load
XL4 0 CLKD CLKM P4 N4 dvdd 0 rz_latch
XG4 P4 N4 gate_load
XL5 dvdd CLKD CLKM P5 N5 dvdd 0 rz_latch
XG5 P5 N5 gate_load
XL6 0 CLKD CLKM P6 N6 dvdd 0 rz_latch
XG6 P6 N6 gate_load
XL7 dvdd CLKD CLKM P7 N7 dvdd 0 rz_latch
XG7 P7 N7 gate_load
XL8 0 CLKD CLKM P8 N8 dvdd 0 rz_latch
XG8 P8 N8 gate_load
XL9 dvdd CLKD CLKM P9 N9 dvdd 0 rz_latch
XG9 P9 N9 gate_load
XL10 0 CLKD CLKM P10 N10 dvdd 0 rz_latch
XG10 P10 N10 gate_load
XL11 dvdd CLKD CLKM P11 N11 dvdd 0 rz_latch
XG11 P11 N11 gate_load
XL12 0 CLKD CLKM P12 N12 dvdd 0 rz_latch
XG12 P12 N12 gate_load
XL13 dvdd CLKD CLKM P13 N13 dvdd 0 rz_latch
XG13 P13 N13 gate_load
XL14 0 CLKD CLKM P14 N14 dvdd 0 rz_latch
XG14 P14 N14 gate_load
XL15 dvdd CLKD CLKM P15 N15 dvdd 0 rz_latch
XG15 P15 N15 gate_load
XL16 0 CLKD CLKM P16 N16 dvdd 0 rz_latch
XG16 P16 N16 gate_load
XL17 dvdd CLKD CLKM P17 N17 dvdd 0 rz_latch
XG17 P17 N17 gate_load
XL18 0 CLKD CLKM P18 N18 dvdd 0 rz_latch
XG18 P18 N18 gate_load
XL19 dvdd CLKD CLKM P19 N19 dvdd 0 rz_latch
XG19 P19 N19 gate_load
XL20 0 CLKD CLKM P20 N20 dvdd 0 rz_latch
XG20 P20 N20 gate_load

.save v(CLK) v(CLKD) v(hold_d) v(setup_d) v(DP) v(DN) v(SDP) v(SDN) i(VLATCH)
.tran 20p 141n

* check the pin timing
.meas tran setup_pin_s trig v(setup_d) val={vddd/2} td=20n rise=1 targ v(CLK) val={vddd/2} td=20n rise=1
.meas tran hold_pin_s trig v(CLK) val={vddd/2} td=15n rise=1 targ v(hold_d) val={vddd/2} td=15n cross=1
.meas tran setup_pin_ns param='setup_pin_s*1e9'
.meas tran hold_pin_ns param='hold_pin_s*1e9'

* count the data-half bits that differ from the pattern, in both latches
.include latch_capture.inc

* measure DN after a 0 to 1 step
.meas tran dn_fall_s trig v(CLKD) val={vddd/2} td=20n rise=1 targ v(DN) val={vddd/2} td=20n fall=1
.meas tran dn_rise_s trig v(CLKD) val={vddd/2} td=20n fall=1 targ v(DN) val={vddd/2} td=20n rise=1

* measure DP after a run of ones
.meas tran dp_fall_s trig v(CLKD) val={vddd/2} td=35n rise=1 targ v(DP) val={vddd/2} td=35n fall=1
.meas tran dp_rise_s trig v(CLKD) val={vddd/2} td=35n fall=1 targ v(DP) val={vddd/2} td=35n rise=1
.meas tran dn_fall_ns param='dn_fall_s*1e9'
.meas tran dn_rise_ns param='dn_rise_s*1e9'
.meas tran dp_fall_ns param='dp_fall_s*1e9'
.meas tran dp_rise_ns param='dp_rise_s*1e9'
.meas tran clock_to_output_ns param='max(max(dn_fall_ns, dn_rise_ns), max(dp_fall_ns, dp_rise_ns))'

* repeat on the setup latch
.meas tran setup_dn_fall_s trig v(CLKD) val={vddd/2} td=20n rise=1 targ v(SDN) val={vddd/2} td=20n fall=1
.meas tran setup_dp_fall_s trig v(CLKD) val={vddd/2} td=35n rise=1 targ v(SDP) val={vddd/2} td=35n fall=1
.meas tran setup_dn_fall_ns param='setup_dn_fall_s*1e9'
.meas tran setup_dp_fall_ns param='setup_dp_fall_s*1e9'

* read the zero-half levels while the sensor tracks
.meas tran zero_dp_v min v(DP) from=24.6n to=26n
.meas tran zero_dn_v min v(DN) from=24.6n to=26n
.meas tran zero_dp_pct param='zero_dp_v/vddd*100'
.meas tran zero_dn_pct param='zero_dn_v/vddd*100'

* read the data-half levels
.meas tran data_low_v max v(DN) from=27.4n to=28.4n
.meas tran data_high_v min v(DP) from=27.4n to=28.4n
.meas tran data_low_mv param='data_low_v*1e3'
.meas tran data_high_pct param='data_high_v/vddd*100'

* read the stopped outputs
.meas tran stopped_dp_v max v(DP) from=42n to=141n
.meas tran stopped_dn_v min v(DN) from=42n to=141n
.meas tran stopped_dp_mv param='stopped_dp_v*1e3'
.meas tran stopped_dn_pct param='stopped_dn_v/vddd*100'

* average over seven whole cycles
.meas tran latch_current avg i(VLATCH) from=6n to=41n
.meas tran latch_power_mw param='-latch_current*vddd*1e3'

.end
