glorz clock buffer testbench

* switch gates without current
.subckt gate_load gate_p gate_n
XGP 0 gate_p 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
XGN 0 gate_n 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
CWP gate_p 0 10f
CWN gate_n 0 10f
.ends

* power the buffer on its own
VDVDD dvdd 0 {vddd}
VCLOCK dvdd_clock 0 {vddd}

* drive the clock pin through 50 ohm
VCLK clock_source 0 pulse(0 {vddd} 0.9625n 75p 75p 2.425n 5n)
RCLK clock_source CLK 50
XBUF CLK CLKD CLKM dvdd_clock 0 clock_buffer

* load the tree with 150 fF of wire (estimate) and the sensor's 20 fF
CWIRE CLKD 0 150f
CWIREM CLKM 0 100f
CSENSE CLKD 0 20f

* add 20 latches with their data held
XL1 dvdd CLKD CLKM P1 N1 dvdd 0 rz_latch
XG1 P1 N1 gate_load
XL2 0 CLKD CLKM P2 N2 dvdd 0 rz_latch
XG2 P2 N2 gate_load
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

.save v(CLK) v(CLKD) v(CLKM) i(VCLOCK)
.tran 5p 26.5n

* measure the delay
.meas tran delay_rise_s trig v(CLK) val={vddd/2} td=15n rise=1 targ v(CLKD) val={vddd/2} td=15n rise=1
.meas tran delay_fall_s trig v(CLK) val={vddd/2} td=15n fall=1 targ v(CLKD) val={vddd/2} td=15n fall=1
.meas tran delay_rise_ns param='delay_rise_s*1e9'
.meas tran delay_fall_ns param='delay_fall_s*1e9'
.meas tran delay_ns param='max(delay_rise_ns, delay_fall_ns)'

* measure the capture clock: how soon it rises after the pin, and how long after CLKD it falls
.meas tran capture_s trig v(CLK) val={vddd/2} td=15n rise=1 targ v(CLKM) val={vddd/2} td=15n rise=1
.meas tran capture_ns param='capture_s*1e9'
.meas tran capture_lead_ns param='delay_rise_ns - capture_ns'
.meas tran master_shut_s trig v(CLKD) val={vddd/2} td=15n fall=1 targ v(CLKM) val={vddd/2} td=15n fall=1
.meas tran master_shut_ns param='master_shut_s*1e9'

* measure the duty cycle
.meas tran high_s trig v(CLKD) val={vddd/2} td=15n rise=1 targ v(CLKD) val={vddd/2} td=15n fall=1
.meas tran period_s trig v(CLKD) val={vddd/2} td=15n rise=1 targ v(CLKD) val={vddd/2} td=15n rise=2
.meas tran duty_pct param='high_s/period_s*100'
.meas tran duty_error_pct param='abs(duty_pct-50)'

* measure the edges at the latches
.meas tran clkd_rise_s trig v(CLKD) val={vddd*0.1} td=15n rise=1 targ v(CLKD) val={vddd*0.9} td=15n rise=1
.meas tran clkd_fall_s trig v(CLKD) val={vddd*0.9} td=15n fall=1 targ v(CLKD) val={vddd*0.1} td=15n fall=1
.meas tran clkd_rise_ps param='clkd_rise_s*1e12'
.meas tran clkd_fall_ps param='clkd_fall_s*1e12'

* average over four whole cycles
.meas tran clock_current avg i(VCLOCK) from=6n to=26n
.meas tran power_mw param='-clock_current*vddd*1e3'

.end
