glorz pattern: reset, calibration, then the 64-sample sine

.include board.inc

* reset released between two rising edges
vreset reset_source 0 pwl(0 0 12.5n 0 12.6n {vddd})
rreset reset_source rst_n 50

.include pattern_stimulus.inc

* Use KLU for this long transient; no noise analysis runs in this deck
.option klu
* Relax the time step's charge tolerance from 1e-14 C, which the many small gate nodes meet
* first. At 1e-12 C the tt run takes 31% less CPU than at 1e-13 C, and its worst sample
* moves by 0.0014 LSB and its fitted offset by 0.016 LSB, with the calibration in it
* (integration note, CPU time).
.option chgtol=1e-12
.tran 10p 900n 0 200p
.save v(clk) v(outp) v(outn) v(rst_n) v(cal_done) v(dvdd) v(avdd) i(vavdd) i(vdvdd)
.control
run
let energy = integ(v(avdd) * (-i(vavdd)) + v(dvdd) * (-i(vdvdd)))
linearize v(clk) v(outp) v(outn) v(rst_n) v(cal_done) v(dvdd) energy
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pattern.dat v(clk) v(outp) v(outn) v(rst_n) v(cal_done) v(dvdd) energy
.endc
.end
