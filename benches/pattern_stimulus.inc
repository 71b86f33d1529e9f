* glorz pattern stimulus: front-end registers and the DAC

* front-end registers launch each code 0.25 ns after the rising edge
astimulus [d_t0_vector d_t1_vector d_t2_vector d_t3_vector d_t4_vector d_t5_vector d_t6_vector d_t7_vector d_t8_vector d_t9_vector d_t10_vector d_t11_vector d_t12_vector d_t13_vector d_t14_vector d_b0_vector d_b1_vector d_b2_vector d_b3_vector] pattern_vectors
.model pattern_vectors d_source input_file="$ROOT/build/stim/pattern.vec"
abridge_stimulus [d_t0_vector d_t1_vector d_t2_vector d_t3_vector d_t4_vector d_t5_vector d_t6_vector d_t7_vector d_t8_vector d_t9_vector d_t10_vector d_t11_vector d_t12_vector d_t13_vector d_t14_vector d_b0_vector d_b1_vector d_b2_vector d_b3_vector] [d_t0_launch d_t1_launch d_t2_launch d_t3_launch d_t4_launch d_t5_launch d_t6_launch d_t7_launch d_t8_launch d_t9_launch d_t10_launch d_t11_launch d_t12_launch d_t13_launch d_t14_launch d_b0_launch d_b1_launch d_b2_launch d_b3_launch] front_end
.model front_end dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p
* front-end output resistance
rdrive_d_t0 d_t0_launch d_t0 300
rdrive_d_t1 d_t1_launch d_t1 300
rdrive_d_t2 d_t2_launch d_t2 300
rdrive_d_t3 d_t3_launch d_t3 300
rdrive_d_t4 d_t4_launch d_t4 300
rdrive_d_t5 d_t5_launch d_t5 300
rdrive_d_t6 d_t6_launch d_t6 300
rdrive_d_t7 d_t7_launch d_t7 300
rdrive_d_t8 d_t8_launch d_t8 300
rdrive_d_t9 d_t9_launch d_t9 300
rdrive_d_t10 d_t10_launch d_t10 300
rdrive_d_t11 d_t11_launch d_t11 300
rdrive_d_t12 d_t12_launch d_t12 300
rdrive_d_t13 d_t13_launch d_t13 300
rdrive_d_t14 d_t14_launch d_t14 300
rdrive_d_b0 d_b0_launch d_b0 300
rdrive_d_b1 d_b1_launch d_b1 300
rdrive_d_b2 d_b2_launch d_b2 300
rdrive_d_b3 d_b3_launch d_b3 300

xdut avdd 0 dvdd 0 clk d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 rst_n iref outp outn cal_done glorz
