offset sensor decision noise estimate

* Supply the sensor from sources of its own
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vsensor_avdd sensor_avdd 0 {vdd}
vsensor_dvdd sensor_dvdd 0 {vddd}

* Source the reference current from the analog supply
iref avdd iref 62.75u

* Load the pins as on the board
rload_p avdd outp 50
rload_n avdd outn 50
rload_d outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p

* Hold CLK low (hold tracking) or high (hold open) through 50 ohm; the transient that measures the
* hold's memory starts from the same level and toggles it every half period
vclock clock_source 0 pulse({vddd*clock_level} {vddd*(1-clock_level)} 2.5n 60p 60p 2.44n 5n)
rclock clock_source clk 50

* Hold the data at code 255 through the front end's output resistance
vdata data_level 0 {vddd}
rdata_t0 data_level d_t0 200
rdata_t1 data_level d_t1 200
rdata_t2 data_level d_t2 200
rdata_t3 data_level d_t3 200
rdata_t4 data_level d_t4 200
rdata_t5 data_level d_t5 200
rdata_t6 data_level d_t6 200
rdata_t7 data_level d_t7 200
rdata_t8 data_level d_t8 200
rdata_t9 data_level d_t9 200
rdata_t10 data_level d_t10 200
rdata_t11 data_level d_t11 200
rdata_t12 data_level d_t12 200
rdata_t13 data_level d_t13 200
rdata_t14 data_level d_t14 200
rdata_b0 data_level d_b0 200
rdata_b1 data_level d_b1 200
rdata_b2 data_level d_b2 200
rdata_b3 data_level d_b3 200

* Wire the blocks and their wire loads as in the top cell
xclock clk clkd clkm dvdd 0 clock_buffer
cwire_clkd clkd 0 120f
cwire_clkm clkm 0 100f
xlatch0 d_t0 clkd clkm dp0 dn0 dvdd 0 rz_latch
xlatch1 d_t1 clkd clkm dp1 dn1 dvdd 0 rz_latch
xlatch2 d_t2 clkd clkm dp2 dn2 dvdd 0 rz_latch
xlatch3 d_t3 clkd clkm dp3 dn3 dvdd 0 rz_latch
xlatch4 d_t4 clkd clkm dp4 dn4 dvdd 0 rz_latch
xlatch5 d_t5 clkd clkm dp5 dn5 dvdd 0 rz_latch
xlatch6 d_t6 clkd clkm dp6 dn6 dvdd 0 rz_latch
xlatch7 d_t7 clkd clkm dp7 dn7 dvdd 0 rz_latch
xlatch8 d_t8 clkd clkm dp8 dn8 dvdd 0 rz_latch
xlatch9 d_t9 clkd clkm dp9 dn9 dvdd 0 rz_latch
xlatch10 d_t10 clkd clkm dp10 dn10 dvdd 0 rz_latch
xlatch11 d_t11 clkd clkm dp11 dn11 dvdd 0 rz_latch
xlatch12 d_t12 clkd clkm dp12 dn12 dvdd 0 rz_latch
xlatch13 d_t13 clkd clkm dp13 dn13 dvdd 0 rz_latch
xlatch14 d_t14 clkd clkm dp14 dn14 dvdd 0 rz_latch
xlatch15 d_b0 clkd clkm dp15 dn15 dvdd 0 rz_latch
xlatch16 d_b1 clkd clkm dp16 dn16 dvdd 0 rz_latch
xlatch17 d_b2 clkd clkm dp17 dn17 dvdd 0 rz_latch
xlatch18 d_b3 clkd clkm dp18 dn18 dvdd 0 rz_latch
xlatch_zero dvdd clkd clkm zero_high zero dvdd 0 rz_latch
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
cwire_zero zero 0 25f
xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn 0 current_array
xbias iref sense_en vbn vbc ibsense avdd 0 bias_gen
cwire_vbn vbn 0 15f
cwire_vbc vbc 0 15f
xtrim trim0 trim1 trim2 trim3 trim4 trim_half zero vbn vbc outp outn avdd 0 dvdd 0 trim_array
xsensor probe outp clk sense_en autozero strobe_en 0 ibsense decision sensor_avdd 0 sensor_dvdd 0 offset_sensor
cwire_outp outp 0 60f
cwire_outn outn 0 60f
cwire_sense_p probe 0 15f
cwire_sense_n outp 0 15f

* Load CLKD and DECISION with the search logic's input buffers
xbuffer_clock clkd 0 0 dvdd dvdd clock_logic sky130_fd_sc_hd__clkbuf_2
xbuffer_decision decision 0 0 dvdd dvdd decision_logic sky130_fd_sc_hd__buf_2

* Insert the test signal in series with INP, zero at DC; in the transient it steps by 100 uV
* in the data half after the second rising edge
vprobe outn probe dc 0 ac 1 pwl(0 0 8.5n 0 8.55n 100u)

* Hold the logic outputs through kit buffers: sensor enabled, no strobe, trim code 0
vsense_logic sense_logic 0 {vddd}
vautozero_logic autozero_logic 0 {vddd*autozero_level}
xbuffer_sense sense_logic 0 0 dvdd dvdd sense_en sky130_fd_sc_hd__buf_2
xbuffer_autozero autozero_logic 0 0 dvdd dvdd autozero sky130_fd_sc_hd__buf_2
xbuffer_strobe 0 0 0 dvdd dvdd strobe_en sky130_fd_sc_hd__buf_2
xbuffer_half 0 0 0 dvdd dvdd trim_half sky130_fd_sc_hd__buf_2
xbuffer_trim4 0 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 0 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 0 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 0 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2

* Set the retiming latches that a static CLK leaves opaque, and use the sparse solver, because KLU breaks .noise
.param clock_level=0 autozero_level=0 aligned_level=0
.nodeset v(xsensor.laz_node)={vddd*autozero_level} v(xsensor.laz_b)={vddd*(1-autozero_level)} v(xsensor.autozero_sampled)={vddd*autozero_level}
+ v(xsensor.lalign_node)={vddd*aligned_level} v(xsensor.lalign_b)={vddd*(1-aligned_level)} v(xsensor.autozero_aligned)={vddd*aligned_level}
+ v(xsensor.lstb_node)=0 v(xsensor.lstb_b)={vddd} v(xsensor.strobe_sampled)=0 v(xsensor.lsal_node)=0 v(xsensor.lsal_b)={vddd}
+ v(xsensor.strobe_aligned)=0 v(xsensor.lclr_node)=0 v(xsensor.lclr_b)={vddd} v(xsensor.clear)=0
.options klu=0 sparse=1

.control
let period = 5n
let settle = 5
let hold_capacitance = 2p
let storage_capacitance = 1p
let kt = 1.380649e-23*($temp+273.15)

* Find the chain's gain and noise bandwidth from the pins to the StrongARM input, hold tracking
ac dec 50 1meg 10g
let chain = abs(v(xsensor.follow_p)-v(xsensor.follow_n))
let gain = chain[0]
let first = abs(v(xsensor.stage1_p)-v(xsensor.stage1_n))
let first_gain = first[0]
let area = integ((chain/gain)^2)
let bandwidth = area[length(area)-1]
set gain = "$&gain"
set first_gain = "$&first_gain"
set bandwidth = "$&bandwidth"

* Find what storage keeps: stage 1 charging its storage capacitors, stage 2 inputs reset, select closed
alterparam autozero_level=1
reset
ac dec 50 1meg 10g
let output = v(xsensor.stage1_p)-v(xsensor.stage1_n)
let stored = output-(v(xsensor.stage2_in_p)-v(xsensor.stage2_in_n))
let storage_gain = abs(stored[0])
let area = integ((abs(stored)/storage_gain)^2)
let storage_bandwidth = area[length(area)-1]
let kept = abs(stored/output)
set storage_gain = "$&storage_gain"
set storage_bandwidth = "$&storage_bandwidth"
set storage_plot = "$curplot"

* Integrate the stage 1 noise that storage keeps
noise v(xsensor.stage1_p, xsensor.stage1_n) vprobe dec 50 1meg 10g
setplot previous
let area = integ((onoise_spectrum*{$storage_plot}.kept)^2)
let storage_noise = area[length(area)-1]
set storage_noise = "$&storage_noise"

* Integrate the preamplifier noise at the StrongARM input with the hold open
alterparam clock_level=1
alterparam autozero_level=0
reset
noise v(xsensor.follow_p, xsensor.follow_n) vprobe dec 50 1meg 10g
let preamp_uv = 1e6*onoise_total/$gain
set preamp_uv = "$&preamp_uv"

* Measure the hold's memory: the fraction a of a step that it has not yet tracked after one zero half.
* Held samples keep that fraction of their error, so below the chain's bandwidth the held kT/C
* noise power grows by (1 + a)/(1 - a) over that of independent samples.
alterparam clock_level=0
reset
save v(clk) v(xsensor.hold_p) v(xsensor.hold_n)
tran 10p 27.6n 0 50p
let half = vecmax(v(clk))/2
meas tran edge3 when v(clk)=$&half rise=3
meas tran edge4 when v(clk)=$&half rise=4
meas tran edge5 when v(clk)=$&half rise=5
let held = v(xsensor.hold_p)-v(xsensor.hold_n)
meas tran held2 find held at=7.5n
meas tran held3 find held at=$&edge3
meas tran held4 find held at=$&edge4
meas tran held5 find held at=$&edge5
let hold_memory = (held5-held4)/(held4-held3)
let hold_first = (held3-held2)/100u
echo hold tracks $&hold_first of a step in its first zero half
print hold_memory

* Filter the hold's sampled kT/C by the chain for the strobe and by stage 1 for storage
let hold_sample_uv = 1e6*sqrt(2*kt/hold_capacitance)
let memory_factor = sqrt((1+hold_memory)/(1-hold_memory))
let strobe_hold_uv = hold_sample_uv*memory_factor*sqrt(2*$bandwidth*period)
let stored_hold_uv = hold_sample_uv*memory_factor*sqrt(2*$storage_bandwidth*period)
let stored_preamp_uv = 1e6*sqrt($storage_noise)/$storage_gain
let stored_reset_uv = 1e6*sqrt(2*kt/storage_capacitance)/$first_gain
let stored_uv = sqrt(stored_preamp_uv^2+stored_hold_uv^2+stored_reset_uv^2)
let strobe_uv = sqrt($preamp_uv^2+strobe_hold_uv^2)

* Scale the fresh noise for the build-up after the clear. The stored noise is common to both searches
* of a calibration and changes sign with SWAP, so the mean of the two codes cancels it, and the two
* searches' fresh noise averages down by the square root of two.
let tau = 1/(4*$bandwidth)
let x = (settle+0.5)*period/tau
let buildup = sqrt(1-exp(-2*x))/(1-exp(-x))
let single_noise_uv = sqrt(stored_uv^2+(strobe_uv*buildup)^2)
let decision_noise_uv = strobe_uv*buildup/sqrt(2)
echo gain $gain, noise bandwidth $bandwidth Hz, storage bandwidth $storage_bandwidth Hz
echo strobe noise in uV: preamplifier $preamp_uv, hold $&strobe_hold_uv, build-up factor $&buildup, memory factor $&memory_factor
echo stored noise in uV: preamplifier $&stored_preamp_uv, hold $&stored_hold_uv, reset $&stored_reset_uv
print stored_uv strobe_uv single_noise_uv decision_noise_uv

* Size a noise that changes every cycle at the pins, so that the chain passes one search's fresh noise
let pin_noise_uv = strobe_uv/sqrt(2*$bandwidth*period)
print pin_noise_uv
.endc

.end
