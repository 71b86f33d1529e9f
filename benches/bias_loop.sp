Bias generator VBC loop step response

* hold the supplies and IREF at their final values
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
Vvss vss 0 0
Iref avdd iref 62.75u

* bias generator under test, sensor bias off
Xbias iref vss vbn vbc ibsense avdd vss bias_gen
Xdiode1 ibsense ibsense vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode2 ibsense ibsense vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* array held at code 255 with the board load
Xarray dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn vbn vbc outp outn vss current_array
Rp avdd outp 50
Rn avdd outn 50
Rd outp outn 100
Cp outp 0 1p
Cn outn 0 1p
Xdp dvdd vss vss dvdd dvdd dp sky130_fd_sc_hd__buf_2
Xdn vss vss vss dvdd dvdd dn sky130_fd_sc_hd__buf_2

* draw 20 uA from VBC between 100 ns and 200 ns, with 1 ns edges
Istep vbc vss pulse(0 20u 100n 1n 1n 99n 1u)

.tran 0.1n 300n
.save v(vbc)

* measure the dip and the overshoot past the final value on the way back
.meas tran v_before avg v(vbc) from=90n to=100n
.meas tran v_low min v(vbc) from=100n to=200n
.meas tran v_on avg v(vbc) from=190n to=200n
.meas tran v_back max v(vbc) from=115n to=200n
.meas tran v_high max v(vbc) from=200n to=300n
.meas tran v_off avg v(vbc) from=290n to=300n
.meas tran v_return min v(vbc) from=215n to=300n
.meas tran dip_mv param='(v_before-v_low)*1e3'
.meas tran ring_on_pct param='max(v_back-v_on, 0)/(v_on-v_low)*100'
.meas tran ring_off_pct param='max(v_off-v_return, 0)/(v_high-v_off)*100'
.meas tran ring_pct param='max(ring_on_pct, ring_off_pct)'
.end
