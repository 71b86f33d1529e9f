glorz trim array: zero-half output of every trim code

* bias, array and trim in the zero half, with vcode setting the trim code
.include trim_circuit.inc

.dc vcode 0 63 1
.save v(outp) v(outn)
.meas dc minus0_mv find par('1e3*(v(outn)-v(outp))') at=0
.meas dc minus1_mv find par('1e3*(v(outn)-v(outp))') at=1
.meas dc minus2_mv find par('1e3*(v(outn)-v(outp))') at=2
.meas dc minus3_mv find par('1e3*(v(outn)-v(outp))') at=3
.meas dc minus4_mv find par('1e3*(v(outn)-v(outp))') at=4
.meas dc minus5_mv find par('1e3*(v(outn)-v(outp))') at=5
.meas dc minus6_mv find par('1e3*(v(outn)-v(outp))') at=6
.meas dc minus7_mv find par('1e3*(v(outn)-v(outp))') at=7
.meas dc minus8_mv find par('1e3*(v(outn)-v(outp))') at=8
.meas dc minus9_mv find par('1e3*(v(outn)-v(outp))') at=9
.meas dc minus10_mv find par('1e3*(v(outn)-v(outp))') at=10
.meas dc minus11_mv find par('1e3*(v(outn)-v(outp))') at=11
.meas dc minus12_mv find par('1e3*(v(outn)-v(outp))') at=12
.meas dc minus13_mv find par('1e3*(v(outn)-v(outp))') at=13
.meas dc minus14_mv find par('1e3*(v(outn)-v(outp))') at=14
.meas dc minus15_mv find par('1e3*(v(outn)-v(outp))') at=15
.meas dc plus0_mv find par('1e3*(v(outn)-v(outp))') at=16
.meas dc plus1_mv find par('1e3*(v(outn)-v(outp))') at=17
.meas dc plus2_mv find par('1e3*(v(outn)-v(outp))') at=18
.meas dc plus3_mv find par('1e3*(v(outn)-v(outp))') at=19
.meas dc plus4_mv find par('1e3*(v(outn)-v(outp))') at=20
.meas dc plus5_mv find par('1e3*(v(outn)-v(outp))') at=21
.meas dc plus6_mv find par('1e3*(v(outn)-v(outp))') at=22
.meas dc plus7_mv find par('1e3*(v(outn)-v(outp))') at=23
.meas dc plus8_mv find par('1e3*(v(outn)-v(outp))') at=24
.meas dc plus9_mv find par('1e3*(v(outn)-v(outp))') at=25
.meas dc plus10_mv find par('1e3*(v(outn)-v(outp))') at=26
.meas dc plus11_mv find par('1e3*(v(outn)-v(outp))') at=27
.meas dc plus12_mv find par('1e3*(v(outn)-v(outp))') at=28
.meas dc plus13_mv find par('1e3*(v(outn)-v(outp))') at=29
.meas dc plus14_mv find par('1e3*(v(outn)-v(outp))') at=30
.meas dc plus15_mv find par('1e3*(v(outn)-v(outp))') at=31
* untrimmed zero-half offset, both switch gates of every cell high
.meas dc zero_offset_lsb param='minus0_mv/0.7843'
.meas dc zero_offset_size_lsb param='abs(minus0_mv)/0.7843'

* steps in LSB of 0.7843 mV; an ideal step is 0.125 LSB
.meas dc minus0_lsb param='(minus0_mv-minus0_mv)/0.7843'
.meas dc minus1_lsb param='(minus1_mv-minus0_mv)/0.7843'
.meas dc minus2_lsb param='(minus2_mv-minus0_mv)/0.7843'
.meas dc minus3_lsb param='(minus3_mv-minus0_mv)/0.7843'
.meas dc minus4_lsb param='(minus4_mv-minus0_mv)/0.7843'
.meas dc minus5_lsb param='(minus5_mv-minus0_mv)/0.7843'
.meas dc minus6_lsb param='(minus6_mv-minus0_mv)/0.7843'
.meas dc minus7_lsb param='(minus7_mv-minus0_mv)/0.7843'
.meas dc minus8_lsb param='(minus8_mv-minus0_mv)/0.7843'
.meas dc minus9_lsb param='(minus9_mv-minus0_mv)/0.7843'
.meas dc minus10_lsb param='(minus10_mv-minus0_mv)/0.7843'
.meas dc minus11_lsb param='(minus11_mv-minus0_mv)/0.7843'
.meas dc minus12_lsb param='(minus12_mv-minus0_mv)/0.7843'
.meas dc minus13_lsb param='(minus13_mv-minus0_mv)/0.7843'
.meas dc minus14_lsb param='(minus14_mv-minus0_mv)/0.7843'
.meas dc minus15_lsb param='(minus15_mv-minus0_mv)/0.7843'
.meas dc plus0_lsb param='(plus0_mv-minus0_mv)/0.7843'
.meas dc plus1_lsb param='(plus1_mv-minus0_mv)/0.7843'
.meas dc plus2_lsb param='(plus2_mv-minus0_mv)/0.7843'
.meas dc plus3_lsb param='(plus3_mv-minus0_mv)/0.7843'
.meas dc plus4_lsb param='(plus4_mv-minus0_mv)/0.7843'
.meas dc plus5_lsb param='(plus5_mv-minus0_mv)/0.7843'
.meas dc plus6_lsb param='(plus6_mv-minus0_mv)/0.7843'
.meas dc plus7_lsb param='(plus7_mv-minus0_mv)/0.7843'
.meas dc plus8_lsb param='(plus8_mv-minus0_mv)/0.7843'
.meas dc plus9_lsb param='(plus9_mv-minus0_mv)/0.7843'
.meas dc plus10_lsb param='(plus10_mv-minus0_mv)/0.7843'
.meas dc plus11_lsb param='(plus11_mv-minus0_mv)/0.7843'
.meas dc plus12_lsb param='(plus12_mv-minus0_mv)/0.7843'
.meas dc plus13_lsb param='(plus13_mv-minus0_mv)/0.7843'
.meas dc plus14_lsb param='(plus14_mv-minus0_mv)/0.7843'
.meas dc plus15_lsb param='(plus15_mv-minus0_mv)/0.7843'
.meas dc step_plus_lsb param='(plus15_mv-plus0_mv)/15/0.7843'
.meas dc step_minus_lsb param='(minus15_mv-minus0_mv)/15/0.7843'

* half-step cell on top of magnitudes 0 and 7; an ideal half step is 0.0625 LSB
.meas dc half_minus0_mv find par('1e3*(v(outn)-v(outp))') at=32
.meas dc half_minus7_mv find par('1e3*(v(outn)-v(outp))') at=39
.meas dc half_plus0_mv find par('1e3*(v(outn)-v(outp))') at=48
.meas dc half_plus7_mv find par('1e3*(v(outn)-v(outp))') at=55
.meas dc half_minus0_lsb param='(half_minus0_mv-minus0_mv)/0.7843'
.meas dc half_minus7_lsb param='(half_minus7_mv-minus7_mv)/0.7843'
.meas dc half_plus0_lsb param='(half_plus0_mv-plus0_mv)/0.7843'
.meas dc half_plus7_lsb param='(half_plus7_mv-plus7_mv)/0.7843'
.end
