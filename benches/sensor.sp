glorz offset sensor with its neighbours

* Supply the sensor from sources of its own, so that its power can be read alone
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

* Drive CLK from a 50 ohm source with 60 ps edges
vclock clock_source 0 pulse(0 {vddd} {period/2} 60p 60p {period/2-60p} {period})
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
xsensor outn outp clk sense_en autozero strobe_en swap ibsense decision sensor_avdd 0 sensor_dvdd 0 offset_sensor
cwire_outp outp 0 60f
cwire_outn outn 0 60f
cwire_sense_p outn 0 15f
cwire_sense_n outp 0 15f

* Load CLKD and DECISION with the search logic's input buffers
xbuffer_clock clkd 0 0 dvdd dvdd clock_logic sky130_fd_sc_hd__clkbuf_2
xbuffer_decision decision 0 0 dvdd dvdd decision_logic sky130_fd_sc_hd__buf_2

* Sequence: offset storage, trials just below -0.1 LSB and just above +0.1 LSB, then the two trials
* that bracket zero most closely. The control block sets the trim codes, in half steps, from the
* array's own offset.
.param period=5n
.param logic_delay=0.35n
.param edge_time=50p
.param storage_cycles=8
.param settle_cycles=5
.param enabled=1
.param code1=0
.param code2=0
.param code3=0
.param code4=0
.param start1={storage_cycles}
.param start2={start1+settle_cycles+2}
.param start3={start2+settle_cycles+2}
.param start4={start3+settle_cycles+2}
.param stop_time={(start4+settle_cycles+2)*period}
.func edge(k) {(k-0.5)*period+logic_delay}
.func magnitude_bit(c, k) {floor(floor(abs(c)/2)/2**k)-2*floor(floor(abs(c)/2)/2**(k+1))}
.func half_bit(c) {abs(c)-2*floor(abs(c)/2)}
.func sign_bit(c) {c > 0 ? 1 : 0}

* Drive the logic outputs just after a rising CLK edge, with 50 ps edges, through kit buffers as in the top cell
vsense_logic sense_logic 0 {vddd*enabled}
vswap_logic swap_logic 0 0
vautozero_logic autozero_logic 0 pwl(0 {vddd*enabled} {edge(start1)} {vddd*enabled} {edge(start1)+edge_time} 0)
vstrobe_logic strobe_logic 0 pwl(0 0
+ {edge(start1+settle_cycles)} 0 {edge(start1+settle_cycles)+edge_time} {vddd*enabled}
+ {edge(start1+settle_cycles+1)} {vddd*enabled} {edge(start1+settle_cycles+1)+edge_time} 0
+ {edge(start2+settle_cycles)} 0 {edge(start2+settle_cycles)+edge_time} {vddd*enabled}
+ {edge(start2+settle_cycles+1)} {vddd*enabled} {edge(start2+settle_cycles+1)+edge_time} 0
+ {edge(start3+settle_cycles)} 0 {edge(start3+settle_cycles)+edge_time} {vddd*enabled}
+ {edge(start3+settle_cycles+1)} {vddd*enabled} {edge(start3+settle_cycles+1)+edge_time} 0
+ {edge(start4+settle_cycles)} 0 {edge(start4+settle_cycles)+edge_time} {vddd*enabled}
+ {edge(start4+settle_cycles+1)} {vddd*enabled} {edge(start4+settle_cycles+1)+edge_time} 0)
vtrim4_logic trim4_pwl 0 pwl(0 {vddd*sign_bit(code2)}
+ {edge(start1)} {vddd*sign_bit(code2)} {edge(start1)+edge_time} {vddd*sign_bit(code1)}
+ {edge(start2)} {vddd*sign_bit(code1)} {edge(start2)+edge_time} {vddd*sign_bit(code2)}
+ {edge(start3)} {vddd*sign_bit(code2)} {edge(start3)+edge_time} {vddd*sign_bit(code3)}
+ {edge(start4)} {vddd*sign_bit(code3)} {edge(start4)+edge_time} {vddd*sign_bit(code4)})
vtrim3_logic trim3_pwl 0 pwl(0 {vddd*magnitude_bit(code2,3)}
+ {edge(start1)} {vddd*magnitude_bit(code2,3)} {edge(start1)+edge_time} {vddd*magnitude_bit(code1,3)}
+ {edge(start2)} {vddd*magnitude_bit(code1,3)} {edge(start2)+edge_time} {vddd*magnitude_bit(code2,3)}
+ {edge(start3)} {vddd*magnitude_bit(code2,3)} {edge(start3)+edge_time} {vddd*magnitude_bit(code3,3)}
+ {edge(start4)} {vddd*magnitude_bit(code3,3)} {edge(start4)+edge_time} {vddd*magnitude_bit(code4,3)})
vtrim2_logic trim2_logic 0 pwl(0 {vddd*magnitude_bit(code2,2)}
+ {edge(start1)} {vddd*magnitude_bit(code2,2)} {edge(start1)+edge_time} {vddd*magnitude_bit(code1,2)}
+ {edge(start2)} {vddd*magnitude_bit(code1,2)} {edge(start2)+edge_time} {vddd*magnitude_bit(code2,2)}
+ {edge(start3)} {vddd*magnitude_bit(code2,2)} {edge(start3)+edge_time} {vddd*magnitude_bit(code3,2)}
+ {edge(start4)} {vddd*magnitude_bit(code3,2)} {edge(start4)+edge_time} {vddd*magnitude_bit(code4,2)})
vtrim1_logic trim1_logic 0 pwl(0 {vddd*magnitude_bit(code2,1)}
+ {edge(start1)} {vddd*magnitude_bit(code2,1)} {edge(start1)+edge_time} {vddd*magnitude_bit(code1,1)}
+ {edge(start2)} {vddd*magnitude_bit(code1,1)} {edge(start2)+edge_time} {vddd*magnitude_bit(code2,1)}
+ {edge(start3)} {vddd*magnitude_bit(code2,1)} {edge(start3)+edge_time} {vddd*magnitude_bit(code3,1)}
+ {edge(start4)} {vddd*magnitude_bit(code3,1)} {edge(start4)+edge_time} {vddd*magnitude_bit(code4,1)})
vtrim0_logic trim0_logic 0 pwl(0 {vddd*magnitude_bit(code2,0)}
+ {edge(start1)} {vddd*magnitude_bit(code2,0)} {edge(start1)+edge_time} {vddd*magnitude_bit(code1,0)}
+ {edge(start2)} {vddd*magnitude_bit(code1,0)} {edge(start2)+edge_time} {vddd*magnitude_bit(code2,0)}
+ {edge(start3)} {vddd*magnitude_bit(code2,0)} {edge(start3)+edge_time} {vddd*magnitude_bit(code3,0)}
+ {edge(start4)} {vddd*magnitude_bit(code3,0)} {edge(start4)+edge_time} {vddd*magnitude_bit(code4,0)})
vhalf_logic half_logic 0 pwl(0 {vddd*half_bit(code2)}
+ {edge(start1)} {vddd*half_bit(code2)} {edge(start1)+edge_time} {vddd*half_bit(code1)}
+ {edge(start2)} {vddd*half_bit(code1)} {edge(start2)+edge_time} {vddd*half_bit(code2)}
+ {edge(start3)} {vddd*half_bit(code2)} {edge(start3)+edge_time} {vddd*half_bit(code3)}
+ {edge(start4)} {vddd*half_bit(code3)} {edge(start4)+edge_time} {vddd*half_bit(code4)})
* Zero-volt sources in series with TRIM4 and TRIM3, which the control block raises by alter to set
* codes +8 and -8 for the operating points without reloading the circuit
vtrim4_op trim4_logic trim4_pwl 0
vtrim3_op trim3_logic trim3_pwl 0
xbuffer_sense sense_logic 0 0 dvdd dvdd sense_en sky130_fd_sc_hd__buf_2
xbuffer_autozero autozero_logic 0 0 dvdd dvdd autozero sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe_logic 0 0 dvdd dvdd strobe_en sky130_fd_sc_hd__buf_2
xbuffer_swap swap_logic 0 0 dvdd dvdd swap sky130_fd_sc_hd__buf_2
xbuffer_half half_logic 0 0 dvdd dvdd trim_half sky130_fd_sc_hd__buf_2
xbuffer_trim4 trim4_logic 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim3_logic 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_logic 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_logic 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_logic 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
cwire_strobe_en strobe_en 0 30f
cwire_swap swap 0 30f
cwire_autozero autozero 0 30f
cwire_sense_en sense_en 0 30f
cwire_half trim_half 0 30f
cwire_trim4 trim4 0 30f
cwire_trim3 trim3 0 30f
cwire_trim2 trim2 0 30f
cwire_trim1 trim1 0 30f
cwire_trim0 trim0 0 30f

* Start the sensor's latches in their reset states, since a static operating point can leave them balanced
.nodeset v(xsensor.laz_node)={vddd*enabled} v(xsensor.laz_b)={vddd*(1-enabled)} v(xsensor.autozero_sampled)={vddd*enabled}
+ v(xsensor.lalign_node)={vddd*enabled} v(xsensor.lalign_b)={vddd*(1-enabled)} v(xsensor.autozero_aligned)={vddd*enabled}
+ v(xsensor.lstb_node)=0 v(xsensor.lstb_b)={vddd} v(xsensor.strobe_sampled)=0 v(xsensor.lsal_node)=0 v(xsensor.lsal_b)={vddd}
+ v(xsensor.strobe_aligned)=0 v(xsensor.lclr_node)=0 v(xsensor.lclr_b)={vddd} v(xsensor.clear)=0
+ v(xsensor.decision_q)=0 v(xsensor.decision_b)={vddd}

.option klu
.tran 10p {stop_time} 0 50p

.control
let lsb = 2*4m/255*25

* Take the 3-sigma offset of the followers and StrongARM from a 30-sample Monte Carlo of that part alone
let latch_offset_3sigma = 13.3m

* Measure the array's own zero-half offset at codes 0, +8 and -8, sensor storing. The deck starts at
* code 0 (code2 = 0); the series sources then set TRIM3 for magnitude 8 and TRIM4 for its sign, since
* a reset would reload the circuit, which takes longer than an operating point.
op
set offset_zero = "$&v(outn)-$&v(outp)"
let logic_high = v(dvdd)
alter vtrim3_op dc = $&logic_high
alter vtrim4_op dc = $&logic_high
op
set offset_up = "$&v(outn)-$&v(outp)"
alter vtrim4_op dc = 0
op
let offset_zero = ($offset_zero)/lsb
let step_up = (($offset_up)/lsb-offset_zero)/8
let step_down = (offset_zero-(v(outn)-v(outp))/lsb)/8
echo array offset $&offset_zero LSB at code 0, trim steps $&step_up and $&step_down LSB

* Pick trial codes in half steps: just beyond -0.1 and +0.1 LSB, and the pair that brackets zero
let margin = 0.11
let gap = margin-offset_zero
if gap > 0
  let code_p = ceil(2*gap/step_up)
else
  let code_p = -floor(-2*gap/step_down)
end
let gap = -margin-offset_zero
if gap < 0
  let code_n = -ceil(-2*gap/step_down)
else
  let code_n = floor(2*gap/step_up)
end
let gap = -offset_zero
if gap > 0
  let code_z = floor(2*gap/step_up)+1
else
  let code_z = -ceil(-2*gap/step_down)+1
end
let code_p = code_p*(abs(code_p) le 31)+31*(code_p gt 31)-31*(code_p lt -31)
let code_n = code_n*(abs(code_n) le 31)+31*(code_n gt 31)-31*(code_n lt -31)
let code_z = code_z*(abs(code_z) le 31)+31*(code_z gt 31)-30*(code_z lt -30)
let code_y = code_z-1
echo trial codes in half steps $&code_n, $&code_p, $&code_y and $&code_z
set code_p = "$&code_p"
set code_n = "$&code_n"
set code_z = "$&code_z"
set code_y = "$&code_y"

* Run three cycles disabled at the positive code, and read the last, after the start-up transient
echo disabled run
alterparam enabled=0
alterparam code1=$code_p
alterparam code2=$code_p
alterparam code3=$code_p
alterparam code4=$code_p
reset
save v(clk) v(outp) v(outn) v(sensor_avdd) v(sensor_dvdd) i(vsensor_avdd) i(vsensor_dvdd)
tran 10p 17.5n 0 50p
linearize
let step = time[1]-time[0]
let supply = -i(vsensor_avdd)*v(sensor_avdd)-i(vsensor_dvdd)*v(sensor_dvdd)
let vod = v(outn)-v(outp)
let vod_disabled = mean(vod[floor(16.5n/step),floor(17.5n/step)])
set vod_disabled = "$&vod_disabled"
let power_disabled_uw = 1e6*mean(supply[floor(12.5n/step),floor(17.5n/step)])
print power_disabled_uw

* Run storage and the four trials
echo search run
alterparam enabled=1
alterparam code1=$code_n
alterparam code3=$code_y
alterparam code4=$code_z
reset
save v(clk) v(outp) v(outn) v(decision) v(autozero) v(strobe_en) v(sensor_avdd) v(sensor_dvdd) i(vsensor_avdd) i(vsensor_dvdd)
+ v(xsensor.hold_p) v(xsensor.hold_n) v(xsensor.stage1_p) v(xsensor.stage1_n) v(xsensor.stage2_p) v(xsensor.stage2_n)
+ v(xsensor.stage3_p) v(xsensor.stage3_n) v(xsensor.follow_p) v(xsensor.follow_n) v(xsensor.latch_clock) v(xsensor.gate_series)
+ v(xsensor.middle_p) v(xsensor.middle_n) @m.xsensor.xmholdp.msky130_fd_pr__pfet_01v8[vth] @m.xsensor.xmholdn.msky130_fd_pr__pfet_01v8[vth]
run
linearize
let half = vecmax(v(clk))/2
let latch_half = vecmax(v(sensor_avdd))/2
meas tran clock_first when v(clk)=$&half rise=1
meas tran clock_second when v(clk)=$&half rise=2
meas tran storage_end when v(autozero)=$&half fall=1
meas tran strobe1 when v(strobe_en)=$&half rise=1
meas tran strobe2 when v(strobe_en)=$&half rise=2
meas tran strobe3 when v(strobe_en)=$&half rise=3
meas tran strobe4 when v(strobe_en)=$&half rise=4
meas tran fire_neg when v(xsensor.latch_clock)=$&latch_half rise=1
meas tran fire_pos when v(xsensor.latch_clock)=$&latch_half rise=2
let period = clock_second-clock_first
meas tran hold_open trig v(clk) val=$&half rise=5 targ v(xsensor.gate_series) val=$&latch_half rise=5
let fire1_edge = clock_first+period*ceil((strobe1-clock_first)/period)
let fire2_edge = clock_first+period*ceil((strobe2-clock_first)/period)
let fire3_edge = clock_first+period*ceil((strobe3-clock_first)/period)
let fire4_edge = clock_first+period*ceil((strobe4-clock_first)/period)
let storage_edge = clock_first+period*floor((storage_end-clock_first)/period)
let step = time[1]-time[0]
let vod = v(outn)-v(outp)
let held = v(xsensor.hold_p)-v(xsensor.hold_n)
let first = v(xsensor.stage1_p)-v(xsensor.stage1_n)
let second = v(xsensor.stage2_p)-v(xsensor.stage2_n)
let third = v(xsensor.stage3_p)-v(xsensor.stage3_n)
let latch = v(xsensor.follow_p)-v(xsensor.follow_n)
let supply = -i(vsensor_avdd)*v(sensor_avdd)-i(vsensor_dvdd)*v(sensor_dvdd)
let cycle = floor(period/step+0.5)
let ns = floor(1n/step+0.5)

* Read each trial one edge after it fires, and its input over the last 1 ns of the zero half before
let i_neg = floor(fire1_edge/step+0.5)
let i_pos = floor(fire2_edge/step+0.5)
let i_below = floor(fire3_edge/step+0.5)
let i_above = floor(fire4_edge/step+0.5)
let decision_neg = v(decision)[i_neg+cycle-20] gt half
let decision_pos = v(decision)[i_pos+cycle-20] gt half
let first_neg = mean(vod[i_neg-ns,i_neg])
let first_pos = mean(vod[i_pos-ns,i_pos])
let first_below = mean(vod[i_below-ns,i_below])
let first_above = mean(vod[i_above-ns,i_above])
let input_neg_lsb = first_neg/lsb
let input_pos_lsb = first_pos/lsb
let input_neg_size_lsb = -input_neg_lsb
let input_below_lsb = first_below/lsb
let input_above_lsb = first_above/lsb

* Take gains at the firing of the two outer trials
let gain_stage1 = (first[i_pos]-first[i_neg])/(held[i_pos-2]-held[i_neg-2])
let gain_stage2 = (second[i_pos]-second[i_neg])/(first[i_pos]-first[i_neg])
let gain_stage3 = (third[i_pos]-third[i_neg])/(second[i_pos]-second[i_neg])
let gain_total = (latch[i_pos]-latch[i_neg])/(first_pos-first_neg)

* Interpolate the input at which the StrongARM input is zero between the two trials nearest zero,
* where the chain is linear; the outer pair reads low, because the chain compresses at its inputs
let gain_near = (latch[i_above]-latch[i_below])/(first_above-first_below)
let residual_uv = 1e6*((latch[i_above]+latch[i_below])/2/gain_near-(first_above+first_below)/2)
let residual_size_uv = abs(residual_uv)
let residual_outer_uv = 1e6*((latch[i_pos]+latch[i_neg])/2/gain_total-(first_pos+first_neg)/2)
let latch_input_pos_mv = 1e3*latch[i_pos]
let latch_input_neg_mv = 1e3*latch[i_neg]
let latch_input_below_mv = 1e3*latch[i_below]
let latch_input_above_mv = 1e3*latch[i_above]

* Refer the growth of the StrongARM input over the last cycle before firing to the input
let settling_neg = abs(latch[i_neg]-latch[i_neg-cycle])
let settling_pos = abs(latch[i_pos]-latch[i_pos-cycle])
let settling_uv = 1e6*(settling_neg+(settling_pos-settling_neg)*(settling_pos gt settling_neg))/gain_total

* Measure the pedestal as the hold opens and the part of it that storage missed (the same edge two cycles
* before storage ends), the kickback while the StrongARM fires, and the change over a data half without firing
let i_store = floor(storage_edge/step+0.5)
let i_stored = i_store-2*cycle
let j_neg = floor(fire_neg/step)
let j_pos = floor(fire_pos/step)
let pedestal_neg = held[j_neg]-held[i_neg-2]
let pedestal_pos = held[j_pos]-held[i_pos-2]
let pedestal_uv = 1e6*(abs(pedestal_neg)+(abs(pedestal_pos)-abs(pedestal_neg))*(abs(pedestal_pos) gt abs(pedestal_neg)))
let pedestal_stored = held[i_stored+j_neg-i_neg]-held[i_stored-2]
let error_neg = abs(pedestal_neg-pedestal_stored)
let error_pos = abs(pedestal_pos-pedestal_stored)
let pedestal_error_uv = 1e6*(error_neg+(error_pos-error_neg)*(error_pos gt error_neg))
* The held input settles during every hold, firing or not, as stage 1 answers the pedestal (about 16 to
* 49 uV over the data half at ff_hot). The kickback is what the firing adds: the change after the firing
* edge less the change over the same times one cycle earlier, at the same trial code, without firing.
let kick_neg = vecmax(abs(held[j_neg,j_neg+2*ns]-held[j_neg]-(held[j_neg-cycle,j_neg-cycle+2*ns]-held[j_neg-cycle])))
let kick_pos = vecmax(abs(held[j_pos,j_pos+2*ns]-held[j_pos]-(held[j_pos-cycle,j_pos-cycle+2*ns]-held[j_pos-cycle])))
let kickback_uv = 1e6*(kick_neg+(kick_pos-kick_neg)*(kick_pos gt kick_neg))
let quiet = i_pos-cycle
let feedthrough_uv = 1e6*vecmax(abs(held[quiet+floor(0.5n/step),quiet+floor(2.45n/step)]-held[quiet+floor(0.5n/step)]))

* Compare the zero-half v_od while storing and while tracking with the disabled sensor's, all at the positive code
let loading_storage_uv = 1e6*(mean(vod[i_store-ns,i_store])-($vod_disabled))
let loading_track_uv = 1e6*(first_pos-($vod_disabled))

* Average the sensor's power over whole cycles from the end of storage to the last answer
let power_enabled_mw = 1e3*mean(supply[i_store,i_above+cycle])
let hold_open_ps = 1e12*hold_open

* Refer the StrongARM offset to the input through the gain at the strobe
let latch_offset_uv = 1e6*latch_offset_3sigma/gain_total

* Write the hold switches and the pins around the edges for the hold margin
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sensor_edges.dat v(clk) v(outp) v(outn) v(xsensor.latch_clock) v(xsensor.gate_series) v(xsensor.middle_p) v(xsensor.middle_n)
+ v(xsensor.hold_p) v(xsensor.hold_n) @m.xsensor.xmholdp.msky130_fd_pr__pfet_01v8[vth] @m.xsensor.xmholdn.msky130_fd_pr__pfet_01v8[vth]

print input_neg_lsb input_neg_size_lsb input_pos_lsb input_below_lsb input_above_lsb decision_neg decision_pos
print latch_input_neg_mv latch_input_pos_mv latch_input_below_mv latch_input_above_mv
print gain_stage1 gain_stage2 gain_stage3 gain_total gain_near residual_uv residual_size_uv residual_outer_uv settling_uv
print latch_offset_uv pedestal_uv pedestal_error_uv kickback_uv feedthrough_uv
print loading_storage_uv loading_track_uv power_enabled_mw hold_open_ps
.endc

.end
