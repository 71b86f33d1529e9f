* glorz settling testbench circuit

* calibration held in reset, so the trim is parked and the sensor is off
vreset rst_n 0 0

* code 255 launched after odd edges and code 0 after even ones, 0.25 ns after the edge
vdata launch 0 pulse(0 {vddd} 5.29n 50p 50p 4.95n 10n)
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

xdut avdd 0 dvdd 0 clk d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 rst_n iref outp outn cal_done glorz
