* Capture check of the RZ latch testbench: the bit in the middle of each data half against the pattern
* Needs the parameter vddd and the nodes DP (latch at the hold limit) and SDP (latch at the setup limit);
* tests/latch_capture.test runs it on known waveforms.
* read the captured bit in the middle of each data half (edges 1 ns + 5 ns k)
* DP is high in the data half when the bit was 1; both latches take the bits 1 0 1 0 1 1 1 0
.meas tran hold_bit0 find v(DP) at=2.25n
.meas tran setup_bit0 find v(SDP) at=2.25n
.meas tran hold_bit1 find v(DP) at=7.25n
.meas tran setup_bit1 find v(SDP) at=7.25n
.meas tran hold_bit2 find v(DP) at=12.25n
.meas tran setup_bit2 find v(SDP) at=12.25n
.meas tran hold_bit3 find v(DP) at=17.25n
.meas tran setup_bit3 find v(SDP) at=17.25n
.meas tran hold_bit4 find v(DP) at=22.25n
.meas tran setup_bit4 find v(SDP) at=22.25n
.meas tran hold_bit5 find v(DP) at=27.25n
.meas tran setup_bit5 find v(SDP) at=27.25n
.meas tran hold_bit6 find v(DP) at=32.25n
.meas tran setup_bit6 find v(SDP) at=32.25n
.meas tran hold_bit7 find v(DP) at=37.25n
.meas tran setup_bit7 find v(SDP) at=37.25n
.meas tran hold_bit_errors param='(hold_bit0 < vddd/2) + (hold_bit1 > vddd/2) + (hold_bit2 < vddd/2) + (hold_bit3 > vddd/2) + (hold_bit4 < vddd/2) + (hold_bit5 < vddd/2) + (hold_bit6 < vddd/2) + (hold_bit7 > vddd/2)'
.meas tran setup_bit_errors param='(setup_bit0 < vddd/2) + (setup_bit1 > vddd/2) + (setup_bit2 < vddd/2) + (setup_bit3 > vddd/2) + (setup_bit4 < vddd/2) + (setup_bit5 < vddd/2) + (setup_bit6 < vddd/2) + (setup_bit7 > vddd/2)'
.meas tran capture_errors param='hold_bit_errors + setup_bit_errors'
