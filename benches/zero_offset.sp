glorz current array: untrimmed zero-half offset at trim code 0

* trim code 0 at the first point; the second point only lets find read the first
.include trim_circuit.inc

.dc vcode 0 1 1
.save v(outp) v(outn)
.meas dc minus0_mv find par('1e3*(v(outn)-v(outp))') at=0
* untrimmed zero-half offset, both switch gates of every cell high
.meas dc zero_offset_lsb param='minus0_mv/0.7843'
.meas dc zero_offset_size_lsb param='abs(minus0_mv)/0.7843'
.end
