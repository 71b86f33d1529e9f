offset sensor decisions, gain, residual, kickback, pin loading and power

* Supply the rails
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vboard board 0 {vdd}
vbuffer buffer 0 {vddd}
vbias bias_supply 0 {vdd}

* Drive the CLK pin through 50 ohm, as the sensor takes its clock ahead of the clock buffer
vclock clock_source 0 pulse(0 {vddd} 0.5n 60p 60p 2.44n 5n)
rclock clock_source clk 50
xclockbuffer clk clkd buffer 0 clock_buffer
* Load CLKD with the latch array and its wires, 0.3 pF estimate
cclkd clkd 0 300f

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

* Sink the array currents, 2 mA a pin, +100 mV of v_od in every data half, +0.2 LSB then -0.2 LSB in the zero half
* The data swing starts 0.2 ns after the CLK pin edge, the earliest the array can move at any corner.
* It returns to zero 0.65 ns after the falling CLK edge, later than the array at tt and ff_hot.
ipdc outp 0 2m
indc outn 0 2m
ipdata outp 0 pulse(0 2m 0.73n 100p 450p 2.4n 5n)
indata outn 0 pulse(0 -2m 0.73n 100p 450p 2.4n 5n)
ipoffset outp 0 pwl(0 3.135u 55.8n 3.135u 55.9n -3.135u)
inoffset outn 0 pwl(0 -3.135u 55.8n -3.135u 55.9n 3.135u)

* Connect the sensor with INP on OUTN, INN on OUTP and its clock on the pin
x1 outn outp clk sense_en autozero strobe_en ibsense decision avdd 0 dvdd 0 offset_sensor

* Load DECISION with the logic's input buffer
xread decision 0 0 buffer buffer decision_read sky130_fd_sc_hd__buf_2

.save v(decision) i(vavdd) i(vdvdd) v(x1.hold_p) v(x1.hold_n) v(x1.stage2_in_p) v(x1.stage2_in_n)
+ v(x1.latch_in_p) v(x1.latch_in_n) v(outp) v(outn) v(clk) v(x1.gate_series)
.tran 10p 136n 0 20p

* Read the decisions just before the logic's edge
.meas tran decision_pos_v find v(decision) at=55.4n
.meas tran decision_neg_v find v(decision) at=110.4n
.meas tran decision_pos param='decision_pos_v > 0.5*vddd ? 1 : 0'
.meas tran decision_neg param='decision_neg_v > 0.5*vddd ? 1 : 0'

* Time the hold against the CLK pin, opening at 70% of AVDD and tracking from 50%
.meas tran hold_open trig v(clk) val={vddd/2} rise=10 targ v(x1.gate_series) val={0.7*vdd} rise=10
.meas tran track_start trig v(clk) val={vddd/2} fall=10 targ v(x1.gate_series) val={vdd/2} fall=10
.meas tran hold_open_ps param='1e12*hold_open'
.meas tran track_start_ns param='1e9*track_start'

* Take stage gains from the two strobe cycles, just before the hold opens
.meas tran hold_pos find par('v(x1.hold_p)-v(x1.hold_n)') at=50.45n
.meas tran hold_neg find par('v(x1.hold_p)-v(x1.hold_n)') at=105.45n
.meas tran stage2_pos find par('v(x1.stage2_in_p)-v(x1.stage2_in_n)') at=50.45n
.meas tran stage2_neg find par('v(x1.stage2_in_p)-v(x1.stage2_in_n)') at=105.45n
.meas tran latch_pos find par('v(x1.latch_in_p)-v(x1.latch_in_n)') at=50.45n
.meas tran latch_neg find par('v(x1.latch_in_p)-v(x1.latch_in_n)') at=105.45n
.meas tran gain_stage1 param='(stage2_pos-stage2_neg)/(hold_pos-hold_neg)'
.meas tran gain_stage2 param='(latch_pos-latch_neg)/(stage2_pos-stage2_neg)'
.meas tran gain_total param='gain_stage1*gain_stage2'

* Compare the held difference with the true zero-half input at the end of tracking
.meas tran vod_pos avg par('v(outn)-v(outp)') from=49.53n to=50.53n
.meas tran vod_neg avg par('v(outn)-v(outp)') from=104.53n to=105.53n
.meas tran hold_error_pos_uv param='1e6*(hold_pos-vod_pos)'
.meas tran hold_error_neg_uv param='1e6*(hold_neg-vod_neg)'

* Refer the mean StrongARM input of the two opposite decisions to the input, as the residual with zero input
.meas tran residual_uv param='1e6*(latch_pos+latch_neg)/2/gain_total'
.meas tran residual_size_uv param='abs(residual_uv)'

* Measure kickback on the held inputs as the latch fires
.meas tran kick_max max par('v(x1.hold_p)-v(x1.hold_n)') from=50.5n to=52.5n
.meas tran kick_min min par('v(x1.hold_p)-v(x1.hold_n)') from=50.5n to=52.5n
.meas tran kickback_uv param='1e6*max(abs(kick_max-hold_pos),abs(kick_min-hold_pos))'
.meas tran kick_left find par('v(x1.hold_p)-v(x1.hold_n)') at=52.5n
.meas tran kickback_left_uv param='1e6*(kick_left-hold_pos)'

* Measure hold feedthrough over a data half without firing
.meas tran hold_ref find par('v(x1.hold_p)-v(x1.hold_n)') at=40.45n
.meas tran feed_max max par('v(x1.hold_p)-v(x1.hold_n)') from=40.45n to=43n
.meas tran feed_min min par('v(x1.hold_p)-v(x1.hold_n)') from=40.45n to=43n
.meas tran feedthrough_uv param='1e6*max(abs(feed_max-hold_ref),abs(feed_min-hold_ref))'

* Compare the last 1 ns of zero-half v_od while tracking, while storing and while disabled
.meas tran vod_track avg par('v(outn)-v(outp)') from=99.53n to=100.53n
.meas tran vod_storage avg par('v(outn)-v(outp)') from=74.53n to=75.53n
.meas tran vod_disabled avg par('v(outn)-v(outp)') from=129.53n to=130.53n
.meas tran loading_track_uv param='1e6*(vod_track-vod_disabled)'
.meas tran loading_storage_uv param='1e6*(vod_storage-vod_disabled)'

* Average power over whole cycles, enabled and after SENSE_EN falls
.meas tran iavdd_on avg i(vavdd) from=10.53n to=110.53n
.meas tran idvdd_on avg i(vdvdd) from=10.53n to=110.53n
.meas tran iavdd_off avg i(vavdd) from=125.53n to=135.53n
.meas tran idvdd_off avg i(vdvdd) from=125.53n to=135.53n
.meas tran power_enabled_mw param='-1e3*(iavdd_on*vdd+idvdd_on*vddd)'
.meas tran power_disabled_mw param='-1e3*(iavdd_off*vdd+idvdd_off*vddd)'

.end
