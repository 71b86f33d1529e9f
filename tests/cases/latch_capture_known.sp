Known waveforms for the latch testbench's capture check

* RZ outputs with ideal edges: each is high in the zero half (clock low) and carries its bit in the data
* half (1 ns to 3.5 ns after each 5 ns edge). The bits are set by the parameters below, one per cycle;
* the pattern that the check expects is 1 0 1 0 1 1 1 0.
.param vddd=1.8
.param h0=1 h1=0 h2=1 h3=0 h4=1 h5=1 h6=1 h7=0
.param s0=1 s1=0 s2=1 s3=0 s4=1 s5=1 s6=1 s7=0
.func level(bit) {vddd*bit}
VDP DP 0 pwl(0 {vddd}
+ 1.05n {vddd} 1.1n {level(h0)} 3.45n {level(h0)} 3.5n {vddd}
+ 6.05n {vddd} 6.1n {level(h1)} 8.45n {level(h1)} 8.5n {vddd}
+ 11.05n {vddd} 11.1n {level(h2)} 13.45n {level(h2)} 13.5n {vddd}
+ 16.05n {vddd} 16.1n {level(h3)} 18.45n {level(h3)} 18.5n {vddd}
+ 21.05n {vddd} 21.1n {level(h4)} 23.45n {level(h4)} 23.5n {vddd}
+ 26.05n {vddd} 26.1n {level(h5)} 28.45n {level(h5)} 28.5n {vddd}
+ 31.05n {vddd} 31.1n {level(h6)} 33.45n {level(h6)} 33.5n {vddd}
+ 36.05n {vddd} 36.1n {level(h7)} 38.45n {level(h7)} 38.5n {vddd})
VSDP SDP_SOURCE 0 pwl(0 {vddd}
+ 1.05n {vddd} 1.1n {level(s0)} 3.45n {level(s0)} 3.5n {vddd}
+ 6.05n {vddd} 6.1n {level(s1)} 8.45n {level(s1)} 8.5n {vddd}
+ 11.05n {vddd} 11.1n {level(s2)} 13.45n {level(s2)} 13.5n {vddd}
+ 16.05n {vddd} 16.1n {level(s3)} 18.45n {level(s3)} 18.5n {vddd}
+ 21.05n {vddd} 21.1n {level(s4)} 23.45n {level(s4)} 23.5n {vddd}
+ 26.05n {vddd} 26.1n {level(s5)} 28.45n {level(s5)} 28.5n {vddd}
+ 31.05n {vddd} 31.1n {level(s6)} 33.45n {level(s6)} 33.5n {vddd}
+ 36.05n {vddd} 36.1n {level(s7)} 38.45n {level(s7)} 38.5n {vddd})
RSDP SDP_SOURCE SDP 1
RLOAD SDP 0 1meg
.tran 10p 41n
.include ../../benches/latch_capture.inc
.end
