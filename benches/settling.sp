glorz settling: full-scale codes in alternate data halves

.include board.inc
.include settling_circuit.inc

.tran 5p 52n 0 50p
.save v(clk) v(outp) v(outn) v(dvdd)
.control
run
linearize v(clk) v(outp) v(outn) v(dvdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settling.dat v(clk) v(outp) v(outn) v(dvdd)
.endc
.end
