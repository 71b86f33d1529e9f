* glorz calibration run with every data bit held at data_level

.include board.inc

* reset released between two rising edges, unless a deck sets reset_time
.param reset_time=12.5n
vreset reset_source 0 pwl(0 0 {reset_time} 0 {reset_time+0.1n} {vddd})
rreset reset_source rst_n 50

* data held through the front end's output resistance
* Resistors stand in for the kit buffers because the data never move in this run, and
* 19 idle buffers only add devices to every time point.
rdrive_d_t0 data_level d_t0 500
rdrive_d_t1 data_level d_t1 500
rdrive_d_t2 data_level d_t2 500
rdrive_d_t3 data_level d_t3 500
rdrive_d_t4 data_level d_t4 500
rdrive_d_t5 data_level d_t5 500
rdrive_d_t6 data_level d_t6 500
rdrive_d_t7 data_level d_t7 500
rdrive_d_t8 data_level d_t8 500
rdrive_d_t9 data_level d_t9 500
rdrive_d_t10 data_level d_t10 500
rdrive_d_t11 data_level d_t11 500
rdrive_d_t12 data_level d_t12 500
rdrive_d_t13 data_level d_t13 500
rdrive_d_t14 data_level d_t14 500
rdrive_d_b0 data_level d_b0 500
rdrive_d_b1 data_level d_b1 500
rdrive_d_b2 data_level d_b2 500
rdrive_d_b3 data_level d_b3 500

xdut avdd 0 dvdd 0 clk d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 rst_n iref outp outn cal_done glorz

* Use KLU for this long transient; no noise analysis runs in this deck
.option klu
* Relax the time step's charge tolerance from 1e-14 C, which the many small gate nodes meet
* first. At 1e-13 C the tt calibration run took half the time points of 1e-14 C and its
* offsets moved by under 1 uV. At 1e-12 C it takes 38% less CPU than at 1e-13 C; on samples 1
* and 2 at tt and ss_cold the untrimmed offsets moved by under 0.6 uV and the offsets after
* calibration by under 1.3 uV, except ss_cold sample 2, whose search ended a half step apart
* (integration note, CPU time).
.option chgtol=1e-12
.tran 10p {reset_time+587.5n} 0 200p
.save v(clk) v(outp) v(outn) v(rst_n) v(cal_done) v(dvdd) v(avdd) i(vavdd) i(vdvdd) v(xdut.autozero) v(xdut.trim_half) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
.control
run
let energy = integ(v(avdd) * (-i(vavdd)) + v(dvdd) * (-i(vdvdd)))
linearize v(clk) v(outp) v(outn) v(rst_n) v(cal_done) v(dvdd) energy v(xdut.autozero) v(xdut.trim_half) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calibration.dat v(clk) v(outp) v(outn) v(rst_n) v(cal_done) v(dvdd) energy v(xdut.autozero) v(xdut.trim_half) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
.endc
