* glorz top cell

.subckt glorz AVDD AVSS DVDD DVSS CLK D_T0 D_T1 D_T2 D_T3 D_T4 D_T5 D_T6 D_T7 D_T8 D_T9 D_T10 D_T11 D_T12 D_T13 D_T14 D_B0 D_B1 D_B2 D_B3 RST_N IREF OUTP OUTN CAL_DONE

* current array and its bias, created first so that the model's level deck, which holds only
* these three blocks, draws the same mismatch for them (ngspice draws per device in creation order)
xarray DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DP16 DP17 DP18 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 VBN VBC OUTP OUTN AVSS current_array
xbias IREF SENSE_EN VBN VBC IBSENSE AVDD AVSS bias_gen
* bias lines from the generator to the array, about 100 um of met2 each; the lines across the
* array are in its extracted layout
cwire_vbn VBN AVSS 15f
cwire_vbc VBC AVSS 15f

* zero-half trim
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF ZERO VBN VBC OUTP OUTN AVDD AVSS DVDD DVSS trim_array

* clock
xclock CLK CLKD CLKM DVDD DVSS clock_buffer
* tree from the buffer to 20 latches and the sensor, about 600 um of met2
cwire_clkd CLKD DVSS 120f
* masters' capture clock to the 20 latches, about 500 um of met2
cwire_clkm CLKM DVSS 100f

* return-to-zero latches, one per cell
xlatch0 D_T0 CLKD CLKM DP0 DN0 DVDD DVSS rz_latch
xlatch1 D_T1 CLKD CLKM DP1 DN1 DVDD DVSS rz_latch
xlatch2 D_T2 CLKD CLKM DP2 DN2 DVDD DVSS rz_latch
xlatch3 D_T3 CLKD CLKM DP3 DN3 DVDD DVSS rz_latch
xlatch4 D_T4 CLKD CLKM DP4 DN4 DVDD DVSS rz_latch
xlatch5 D_T5 CLKD CLKM DP5 DN5 DVDD DVSS rz_latch
xlatch6 D_T6 CLKD CLKM DP6 DN6 DVDD DVSS rz_latch
xlatch7 D_T7 CLKD CLKM DP7 DN7 DVDD DVSS rz_latch
xlatch8 D_T8 CLKD CLKM DP8 DN8 DVDD DVSS rz_latch
xlatch9 D_T9 CLKD CLKM DP9 DN9 DVDD DVSS rz_latch
xlatch10 D_T10 CLKD CLKM DP10 DN10 DVDD DVSS rz_latch
xlatch11 D_T11 CLKD CLKM DP11 DN11 DVDD DVSS rz_latch
xlatch12 D_T12 CLKD CLKM DP12 DN12 DVDD DVSS rz_latch
xlatch13 D_T13 CLKD CLKM DP13 DN13 DVDD DVSS rz_latch
xlatch14 D_T14 CLKD CLKM DP14 DN14 DVDD DVSS rz_latch
xlatch15 D_B0 CLKD CLKM DP15 DN15 DVDD DVSS rz_latch
xlatch16 D_B1 CLKD CLKM DP16 DN16 DVDD DVSS rz_latch
xlatch17 D_B2 CLKD CLKM DP17 DN17 DVDD DVSS rz_latch
xlatch18 D_B3 CLKD CLKM DP18 DN18 DVDD DVSS rz_latch

* zero-half signal of the trim array, from a latch with its data tied high
xlatch_zero DVDD CLKD CLKM ZERO_HIGH ZERO DVDD DVSS rz_latch

* latch to switch gate, about 40 um of met1 each
cwire_dp0 DP0 DVSS 8f
cwire_dn0 DN0 DVSS 8f
cwire_dp1 DP1 DVSS 8f
cwire_dn1 DN1 DVSS 8f
cwire_dp2 DP2 DVSS 8f
cwire_dn2 DN2 DVSS 8f
cwire_dp3 DP3 DVSS 8f
cwire_dn3 DN3 DVSS 8f
cwire_dp4 DP4 DVSS 8f
cwire_dn4 DN4 DVSS 8f
cwire_dp5 DP5 DVSS 8f
cwire_dn5 DN5 DVSS 8f
cwire_dp6 DP6 DVSS 8f
cwire_dn6 DN6 DVSS 8f
cwire_dp7 DP7 DVSS 8f
cwire_dn7 DN7 DVSS 8f
cwire_dp8 DP8 DVSS 8f
cwire_dn8 DN8 DVSS 8f
cwire_dp9 DP9 DVSS 8f
cwire_dn9 DN9 DVSS 8f
cwire_dp10 DP10 DVSS 8f
cwire_dn10 DN10 DVSS 8f
cwire_dp11 DP11 DVSS 8f
cwire_dn11 DN11 DVSS 8f
cwire_dp12 DP12 DVSS 8f
cwire_dn12 DN12 DVSS 8f
cwire_dp13 DP13 DVSS 8f
cwire_dn13 DN13 DVSS 8f
cwire_dp14 DP14 DVSS 8f
cwire_dn14 DN14 DVSS 8f
cwire_dp15 DP15 DVSS 8f
cwire_dn15 DN15 DVSS 8f
cwire_dp16 DP16 DVSS 8f
cwire_dn16 DN16 DVSS 8f
cwire_dp17 DP17 DVSS 8f
cwire_dn17 DN17 DVSS 8f
cwire_dp18 DP18 DVSS 8f
cwire_dn18 DN18 DVSS 8f
* the zero-half signal crosses the trim array, about 150 um
cwire_zero ZERO DVSS 25f


* offset sensor, reading v_od = OUTN - OUTP
* Its clock is taken ahead of the clock buffer, so that the hold opens before the
* latches move the output at the start of the data half.
xsensor OUTN OUTP CLK SENSE_EN AUTOZERO STROBE_EN SWAP IBSENSE DECISION AVDD AVSS DVDD DVSS offset_sensor
* output rails from the array to the pads, about 300 um of met4 each
cwire_outp OUTP AVSS 60f
cwire_outn OUTN AVSS 60f
* sensor taps on the output rails, about 100 um of met3 each
cwire_sense_p OUTN AVSS 15f
cwire_sense_n OUTP AVSS 15f

* search logic inputs
xbuffer_clock CLKD DVSS DVSS DVDD DVDD CLK_LOGIC sky130_fd_sc_hd__clkbuf_2
xbuffer_reset RST_N DVSS DVSS DVDD DVDD RST_LOGIC sky130_fd_sc_hd__buf_2
xbuffer_decision DECISION DVSS DVSS DVDD DVDD DECISION_LOGIC sky130_fd_sc_hd__buf_2
abridge_in [CLK_LOGIC RST_LOGIC DECISION_LOGIC] [clk_digital rst_digital decision_digital] bridge_in
.model bridge_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p

* search logic, compiled from trim_search.sv; the bench supplies the model trim_search_logic
asearch [clk_digital rst_digital decision_digital] [done_digital strobe_digital autozero_digital sense_digital swap_digital half_digital trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital] trim_search_logic

* search logic outputs
abridge_out [done_digital strobe_digital autozero_digital sense_digital swap_digital half_digital trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital] [DONE_LOGIC STROBE_LOGIC AUTOZERO_LOGIC SENSE_LOGIC SWAP_LOGIC HALF_LOGIC TRIM4_LOGIC TRIM3_LOGIC TRIM2_LOGIC TRIM1_LOGIC TRIM0_LOGIC] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p
xbuffer_done DONE_LOGIC DVSS DVSS DVDD DVDD CAL_DONE sky130_fd_sc_hd__buf_2
xbuffer_strobe STROBE_LOGIC DVSS DVSS DVDD DVDD STROBE_EN sky130_fd_sc_hd__buf_2
xbuffer_autozero AUTOZERO_LOGIC DVSS DVSS DVDD DVDD AUTOZERO sky130_fd_sc_hd__buf_2
xbuffer_sense SENSE_LOGIC DVSS DVSS DVDD DVDD SENSE_EN sky130_fd_sc_hd__buf_2
xbuffer_swap SWAP_LOGIC DVSS DVSS DVDD DVDD SWAP sky130_fd_sc_hd__buf_2
xbuffer_half HALF_LOGIC DVSS DVSS DVDD DVDD TRIM_HALF sky130_fd_sc_hd__buf_2
xbuffer_trim4 TRIM4_LOGIC DVSS DVSS DVDD DVDD TRIM4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 TRIM3_LOGIC DVSS DVSS DVDD DVDD TRIM3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 TRIM2_LOGIC DVSS DVSS DVDD DVDD TRIM2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 TRIM1_LOGIC DVSS DVSS DVDD DVDD TRIM1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 TRIM0_LOGIC DVSS DVSS DVDD DVDD TRIM0 sky130_fd_sc_hd__buf_2
* logic to sensor and trim array, about 200 um of met2 each
cwire_strobe_en STROBE_EN DVSS 30f
cwire_autozero AUTOZERO DVSS 30f
cwire_sense_en SENSE_EN DVSS 30f
cwire_swap SWAP DVSS 30f
cwire_half TRIM_HALF DVSS 30f
cwire_trim4 TRIM4 DVSS 30f
cwire_trim3 TRIM3 DVSS 30f
cwire_trim2 TRIM2 DVSS 30f
cwire_trim1 TRIM1 DVSS 30f
cwire_trim0 TRIM0 DVSS 30f

.ends glorz
