* glorz model fit circuit: the whole DAC wired as in the top cell

* supplies and the reference current, taken from the analog supply
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
iref avdd iref 62.75u

* board load: 50 ohm to AVDD on each pin, 1 pF of pad and trace, and the transformer's 100 ohm
rload_p avdd outp 50
rload_n avdd outn 50
rload_d outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p

* clock from a 50 ohm source with 60 ps edges, rising edge n at n periods
vclock clock_source 0 pulse(0 {vddd} {period} 60p 60p {period/2-60p} {period})
rclock clock_source clk 50

* Create the blocks in the top cell's order, because ngspice draws mismatch per device in
* creation order. Sample N of this deck is then sample N of every whole-circuit testbench.
xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn 0 current_array
xbias iref sense_en vbn vbc ibsense avdd 0 bias_gen
cwire_vbn vbn 0 15f
cwire_vbc vbc 0 15f
xtrim trim0 trim1 trim2 trim3 trim4 trim_half zero vbn vbc outp outn avdd 0 dvdd 0 trim_array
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

* offset sensor on the pins, the one line that follows the sensor's ports
xsensor outn outp clk sense_en autozero strobe_en swap ibsense decision avdd 0 dvdd 0 offset_sensor
cwire_outp outp 0 60f
cwire_outn outn 0 60f
cwire_sense_p outn 0 15f
cwire_sense_n outp 0 15f

* kit buffers between the search logic and the blocks, in the top cell's order
xbuffer_clock clkd 0 0 dvdd dvdd clock_logic sky130_fd_sc_hd__clkbuf_2
xbuffer_reset 0 0 0 dvdd dvdd reset_logic sky130_fd_sc_hd__buf_2
xbuffer_decision decision 0 0 dvdd dvdd decision_logic sky130_fd_sc_hd__buf_2
xbuffer_done 0 0 0 dvdd dvdd cal_done sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe_logic 0 0 dvdd dvdd strobe_en sky130_fd_sc_hd__buf_2
xbuffer_autozero autozero_logic 0 0 dvdd dvdd autozero sky130_fd_sc_hd__buf_2
xbuffer_sense sense_logic 0 0 dvdd dvdd sense_en sky130_fd_sc_hd__buf_2
xbuffer_swap 0 0 0 dvdd dvdd swap sky130_fd_sc_hd__buf_2
xbuffer_half half_logic 0 0 dvdd dvdd trim_half sky130_fd_sc_hd__buf_2
xbuffer_trim4 trim4_logic 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim3_logic 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_logic 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_logic 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_logic 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
cwire_strobe_en strobe_en 0 30f
cwire_autozero autozero 0 30f
cwire_sense_en sense_en 0 30f
cwire_swap swap 0 30f
cwire_trim_half trim_half 0 30f
cwire_trim4 trim4 0 30f
cwire_trim3 trim3 0 30f
cwire_trim2 trim2 0 30f
cwire_trim1 trim1 0 30f
cwire_trim0 trim0 0 30f

* Data from the front end's buffers, 0.29 ns after the edge: code 0 into the first data half,
* 255 into the second, 0 into the third and 255 from then on
vdata launch 0 pwl(0 0 {period+0.29n} 0 {period+0.34n} {vddd} {2*period+0.29n} {vddd}
+ {2*period+0.34n} 0 {3*period+0.29n} 0 {3*period+0.34n} {vddd})
xdrive_d_t0 launch 0 0 dvdd dvdd d_t0 sky130_fd_sc_hd__buf_4
xdrive_d_t1 launch 0 0 dvdd dvdd d_t1 sky130_fd_sc_hd__buf_4
xdrive_d_t2 launch 0 0 dvdd dvdd d_t2 sky130_fd_sc_hd__buf_4
xdrive_d_t3 launch 0 0 dvdd dvdd d_t3 sky130_fd_sc_hd__buf_4
xdrive_d_t4 launch 0 0 dvdd dvdd d_t4 sky130_fd_sc_hd__buf_4
xdrive_d_t5 launch 0 0 dvdd dvdd d_t5 sky130_fd_sc_hd__buf_4
xdrive_d_t6 launch 0 0 dvdd dvdd d_t6 sky130_fd_sc_hd__buf_4
xdrive_d_t7 launch 0 0 dvdd dvdd d_t7 sky130_fd_sc_hd__buf_4
xdrive_d_t8 launch 0 0 dvdd dvdd d_t8 sky130_fd_sc_hd__buf_4
xdrive_d_t9 launch 0 0 dvdd dvdd d_t9 sky130_fd_sc_hd__buf_4
xdrive_d_t10 launch 0 0 dvdd dvdd d_t10 sky130_fd_sc_hd__buf_4
xdrive_d_t11 launch 0 0 dvdd dvdd d_t11 sky130_fd_sc_hd__buf_4
xdrive_d_t12 launch 0 0 dvdd dvdd d_t12 sky130_fd_sc_hd__buf_4
xdrive_d_t13 launch 0 0 dvdd dvdd d_t13 sky130_fd_sc_hd__buf_4
xdrive_d_t14 launch 0 0 dvdd dvdd d_t14 sky130_fd_sc_hd__buf_4
xdrive_d_b0 launch 0 0 dvdd dvdd d_b0 sky130_fd_sc_hd__buf_4
xdrive_d_b1 launch 0 0 dvdd dvdd d_b1 sky130_fd_sc_hd__buf_4
xdrive_d_b2 launch 0 0 dvdd dvdd d_b2 sky130_fd_sc_hd__buf_4
xdrive_d_b3 launch 0 0 dvdd dvdd d_b3 sky130_fd_sc_hd__buf_4

* Search logic outputs from bench sources just after the rising edges, as the logic drives them:
* offset storage from the start, then two trials of the trim code, each with its strobe. The
* fit script sets storage_cycles, settle_cycles and the two codes (first_sign and so on).
.param period=5n logic_delay=0.35n edge_time=50p
.param first_start={storage_cycles}
.param second_start={storage_cycles+settle_cycles+2}
.func edge(k) {k*period+logic_delay}
.func bit(c, k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SENSE_EN starts low, so the sensor is off for the steps as in normal operation. The fit script
* raises vsense_logic to DVDD by alter before the storage and trials run.
vsense_logic sense_logic 0 0
vautozero_logic autozero_logic 0 pwl(0 {vddd} {edge(first_start)} {vddd} {edge(first_start)+edge_time} 0)
vstrobe_logic strobe_logic 0 pwl(0 0
+ {edge(first_start+settle_cycles)} 0 {edge(first_start+settle_cycles)+edge_time} {vddd}
+ {edge(first_start+settle_cycles+1)} {vddd} {edge(first_start+settle_cycles+1)+edge_time} 0
+ {edge(second_start+settle_cycles)} 0 {edge(second_start+settle_cycles)+edge_time} {vddd}
+ {edge(second_start+settle_cycles+1)} {vddd} {edge(second_start+settle_cycles+1)+edge_time} 0)
vhalf_logic half_logic 0 pwl(0 0 {edge(first_start)} 0 {edge(first_start)+edge_time} {vddd*first_half}
+ {edge(second_start)} {vddd*first_half} {edge(second_start)+edge_time} {vddd*second_half})
vtrim4_logic trim4_logic 0 pwl(0 0 {edge(first_start)} 0 {edge(first_start)+edge_time} {vddd*first_sign}
+ {edge(second_start)} {vddd*first_sign} {edge(second_start)+edge_time} {vddd*second_sign})
vtrim3_logic trim3_logic 0 pwl(0 0 {edge(first_start)} 0 {edge(first_start)+edge_time} {vddd*bit(first_magnitude,3)}
+ {edge(second_start)} {vddd*bit(first_magnitude,3)} {edge(second_start)+edge_time} {vddd*bit(second_magnitude,3)})
vtrim2_logic trim2_logic 0 pwl(0 0 {edge(first_start)} 0 {edge(first_start)+edge_time} {vddd*bit(first_magnitude,2)}
+ {edge(second_start)} {vddd*bit(first_magnitude,2)} {edge(second_start)+edge_time} {vddd*bit(second_magnitude,2)})
vtrim1_logic trim1_logic 0 pwl(0 0 {edge(first_start)} 0 {edge(first_start)+edge_time} {vddd*bit(first_magnitude,1)}
+ {edge(second_start)} {vddd*bit(first_magnitude,1)} {edge(second_start)+edge_time} {vddd*bit(second_magnitude,1)})
vtrim0_logic trim0_logic 0 pwl(0 0 {edge(first_start)} 0 {edge(first_start)+edge_time} {vddd*bit(first_magnitude,0)}
+ {edge(second_start)} {vddd*bit(first_magnitude,0)} {edge(second_start)+edge_time} {vddd*bit(second_magnitude,0)})

* Start the sensor's latches in their storage states, since a static operating point can leave them balanced
.nodeset v(xsensor.laz_node)={vddd} v(xsensor.laz_b)=0 v(xsensor.autozero_sampled)={vddd}
+ v(xsensor.lalign_node)={vddd} v(xsensor.lalign_b)=0 v(xsensor.autozero_aligned)={vddd}
+ v(xsensor.lstb_node)=0 v(xsensor.lstb_b)={vddd} v(xsensor.strobe_sampled)=0 v(xsensor.lsal_node)=0 v(xsensor.lsal_b)={vddd}
+ v(xsensor.strobe_aligned)=0 v(xsensor.lclr_node)=0 v(xsensor.lclr_b)={vddd} v(xsensor.clear)=0
+ v(xsensor.decision_q)=0 v(xsensor.decision_b)={vddd}
