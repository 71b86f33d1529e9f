offset sensor decisions, gain, residual, kickback and power

* Supply the rails
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vboard board 0 {vdd}
vbuffer buffer 0 {vddd}
vbias bias_supply 0 {vdd}

* Buffer the clock through kit cells, standing in for the project's clock buffer
vclock clock_source 0 pulse(0 {vddd} 0.5n 80p 80p 2.42n 5n)
xclock1 clock_source 0 0 buffer buffer clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 buffer buffer clkd sky130_fd_sc_hd__clkbuf_4
* Load CLKD with its wire to the sensor, 30 fF estimate
cclkd clkd 0 30f

* Drive the search logic outputs 0.3 ns after the source edge, through kit buffers
vsense sense_source 0 pwl(0 {vddd} 115.8n {vddd} 115.88n 0)
vautozero autozero_source 0 pwl(0 0 5.8n 0 5.88n {vddd} 25.8n {vddd} 25.88n 0
+ 60.8n 0 60.88n {vddd} 80.8n {vddd} 80.88n 0)
vstrobe strobe_source 0 pwl(0 0 45.8n 0 45.88n {vddd} 50.8n {vddd} 50.88n 0
+ 100.8n 0 100.88n {vddd} 105.8n {vddd} 105.88n 0)
xsense sense_source 0 0 buffer buffer sense_en sky130_fd_sc_hd__buf_2
xautozero autozero_source 0 0 buffer buffer autozero sky130_fd_sc_hd__buf_2
xstrobe strobe_source 0 0 buffer buffer strobe_en sky130_fd_sc_hd__buf_2

* Source 20 uA from the bias generator while SENSE_EN is high
ibsense bias_supply ibsense pwl(0 20u 115.9n 20u 116n 0)

* Load the pins as on the board
rloadp board outp 50
rloadn board outn 50
rdiff outp outn 100
cloadp outp 0 1p
cloadn outn 0 1p

* Sink the array currents: 2 mA a pin, +100 mV of v_od in every data half, +0.2 LSB then -0.2 LSB in the zero half
* The data edges are fixed to the source clock. They fall 0.35 to 0.7 ns after CLKD at tt, later than the
* slowest return at ss_cold, and rise 0.15 ns after CLKD at ss_cold, earlier than the array would.
ipdc outp 0 2m
indc outn 0 2m
ipdata outp 0 pulse(0 2m 1.1n 100p 350p 2.3n 5n)
indata outn 0 pulse(0 -2m 1.1n 100p 350p 2.3n 5n)
ipoffset outp 0 pwl(0 3.135u 55.8n 3.135u 55.9n -3.135u)
inoffset outn 0 pwl(0 -3.135u 55.8n -3.135u 55.9n 3.135u)

* Connect the sensor with INP on OUTN and INN on OUTP
x1 outn outp clkd sense_en autozero strobe_en ibsense decision avdd 0 dvdd 0 offset_sensor

* Load DECISION with the logic's input buffer
xread decision 0 0 buffer buffer decision_read sky130_fd_sc_hd__buf_2

.save v(decision) i(vavdd) i(vdvdd) v(x1.hold_p) v(x1.hold_n) v(x1.stage2_in_p) v(x1.stage2_in_n)
+ v(x1.latch_in_p) v(x1.latch_in_n)
.tran 10p 136n 0 50p

* Read the decisions just before the logic's edge
.meas tran decision_pos_v find v(decision) at=55.5n
.meas tran decision_neg_v find v(decision) at=110.5n
.meas tran decision_pos param='decision_pos_v/vddd'
.meas tran decision_neg param='decision_neg_v/vddd'

* Take stage gains from the two strobe cycles, sampled before the hold opens
.meas tran hold_pos find par('v(x1.hold_p)-v(x1.hold_n)') at=50.55n
.meas tran hold_neg find par('v(x1.hold_p)-v(x1.hold_n)') at=105.55n
.meas tran stage2_pos find par('v(x1.stage2_in_p)-v(x1.stage2_in_n)') at=50.55n
.meas tran stage2_neg find par('v(x1.stage2_in_p)-v(x1.stage2_in_n)') at=105.55n
.meas tran latch_pos find par('v(x1.latch_in_p)-v(x1.latch_in_n)') at=50.55n
.meas tran latch_neg find par('v(x1.latch_in_p)-v(x1.latch_in_n)') at=105.55n
.meas tran gain_stage1 param='(stage2_pos-stage2_neg)/(hold_pos-hold_neg)'
.meas tran gain_stage2 param='(latch_pos-latch_neg)/(stage2_pos-stage2_neg)'
.meas tran gain_total param='gain_stage1*gain_stage2'

* Refer the residual after autozero to the input, while both hold capacitors still carry INN
.meas tran latch_residual find par('v(x1.latch_in_p)-v(x1.latch_in_n)') at=88n
.meas tran residual_uv param='1e6*latch_residual/gain_total'

* Measure kickback on the held inputs as the latch fires
.meas tran kick_max max par('v(x1.hold_p)-v(x1.hold_n)') from=50.5n to=52.5n
.meas tran kick_min min par('v(x1.hold_p)-v(x1.hold_n)') from=50.5n to=52.5n
.meas tran kickback_uv param='1e6*max(abs(kick_max-hold_pos),abs(kick_min-hold_pos))'

* Measure hold feedthrough over a data half without firing
.meas tran hold_ref find par('v(x1.hold_p)-v(x1.hold_n)') at=40.55n
.meas tran feed_max max par('v(x1.hold_p)-v(x1.hold_n)') from=40.5n to=43n
.meas tran feed_min min par('v(x1.hold_p)-v(x1.hold_n)') from=40.5n to=43n
.meas tran feedthrough_uv param='1e6*max(abs(feed_max-hold_ref),abs(feed_min-hold_ref))'

* Average power over whole cycles, enabled and after SENSE_EN falls
.meas tran iavdd_on avg i(vavdd) from=10.5n to=110.5n
.meas tran idvdd_on avg i(vdvdd) from=10.5n to=110.5n
.meas tran iavdd_off avg i(vavdd) from=125.5n to=135.5n
.meas tran idvdd_off avg i(vdvdd) from=125.5n to=135.5n
.meas tran power_enabled_mw param='-1e3*(iavdd_on*vdd+idvdd_on*vddd)'
.meas tran power_disabled_mw param='-1e3*(iavdd_off*vdd+idvdd_off*vddd)'

.end
