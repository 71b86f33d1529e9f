Bias generator start-up, ripple and sensor bias

* supplies ramp up from zero at power-up
Vavdd avdd 0 pwl(0 0 10n {vdd})
Vdvdd dvdd 0 pwl(0 0 10n {vddd})
Vvss vss 0 0
Vmeter avdd bias_supply 0
Iref bias_supply iref pwl(0 0 10n 62.75u)

* bias generator under test
Xbias iref sense_en vbn vbc ibsense bias_supply vss bias_gen

* sensor bias diode replica and gate load
Vsense ibsense sensor_diode 0
Xdiode1 sensor_diode sensor_diode vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode2 sensor_diode sensor_diode vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgates vss sensor_diode vss vss sky130_fd_pr__nfet_01v8 W=54 L=1 ad=15.7 as=15.7 pd=108.6 ps=108.6

* settled copy at its operating point, for the settling reference
Vref_supply ref_supply 0 {vdd}
Iref_ref ref_supply ref_iref 62.75u
Xreference ref_iref vss ref_vbn ref_vbc ref_ibsense ref_supply vss bias_gen

* array load with the board termination
Xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn vss current_array
Rp avdd outp 50
Rn avdd outn 50
Rd outp outn 100
Cp outp 0 1p
Cn outn 0 1p

* gate drive: code 255 until 150 ns, then RZ cycles of code 255 and code 0
Vdata_p data_p 0 pulse({vddd} 0 155n 80p 80p 2.42n 10n)
Vdata_n data_n 0 pulse(0 {vddd} 152.5n 80p 80p 7.42n 10n)
Xdp0 data_p vss vss dvdd dvdd dp0 sky130_fd_sc_hd__buf_2
Xdp1 data_p vss vss dvdd dvdd dp1 sky130_fd_sc_hd__buf_2
Xdp2 data_p vss vss dvdd dvdd dp2 sky130_fd_sc_hd__buf_2
Xdp3 data_p vss vss dvdd dvdd dp3 sky130_fd_sc_hd__buf_2
Xdp4 data_p vss vss dvdd dvdd dp4 sky130_fd_sc_hd__buf_2
Xdp5 data_p vss vss dvdd dvdd dp5 sky130_fd_sc_hd__buf_2
Xdp6 data_p vss vss dvdd dvdd dp6 sky130_fd_sc_hd__buf_2
Xdp7 data_p vss vss dvdd dvdd dp7 sky130_fd_sc_hd__buf_2
Xdp8 data_p vss vss dvdd dvdd dp8 sky130_fd_sc_hd__buf_2
Xdp9 data_p vss vss dvdd dvdd dp9 sky130_fd_sc_hd__buf_2
Xdp10 data_p vss vss dvdd dvdd dp10 sky130_fd_sc_hd__buf_2
Xdp11 data_p vss vss dvdd dvdd dp11 sky130_fd_sc_hd__buf_2
Xdp12 data_p vss vss dvdd dvdd dp12 sky130_fd_sc_hd__buf_2
Xdp13 data_p vss vss dvdd dvdd dp13 sky130_fd_sc_hd__buf_2
Xdp14 data_p vss vss dvdd dvdd dp14 sky130_fd_sc_hd__buf_2
Xdp15 data_p vss vss dvdd dvdd dp15 sky130_fd_sc_hd__buf_2
Xdp16 data_p vss vss dvdd dvdd dp16 sky130_fd_sc_hd__buf_2
Xdp17 data_p vss vss dvdd dvdd dp17 sky130_fd_sc_hd__buf_2
Xdp18 data_p vss vss dvdd dvdd dp18 sky130_fd_sc_hd__buf_2
Xdn0 data_n vss vss dvdd dvdd dn0 sky130_fd_sc_hd__buf_2
Xdn1 data_n vss vss dvdd dvdd dn1 sky130_fd_sc_hd__buf_2
Xdn2 data_n vss vss dvdd dvdd dn2 sky130_fd_sc_hd__buf_2
Xdn3 data_n vss vss dvdd dvdd dn3 sky130_fd_sc_hd__buf_2
Xdn4 data_n vss vss dvdd dvdd dn4 sky130_fd_sc_hd__buf_2
Xdn5 data_n vss vss dvdd dvdd dn5 sky130_fd_sc_hd__buf_2
Xdn6 data_n vss vss dvdd dvdd dn6 sky130_fd_sc_hd__buf_2
Xdn7 data_n vss vss dvdd dvdd dn7 sky130_fd_sc_hd__buf_2
Xdn8 data_n vss vss dvdd dvdd dn8 sky130_fd_sc_hd__buf_2
Xdn9 data_n vss vss dvdd dvdd dn9 sky130_fd_sc_hd__buf_2
Xdn10 data_n vss vss dvdd dvdd dn10 sky130_fd_sc_hd__buf_2
Xdn11 data_n vss vss dvdd dvdd dn11 sky130_fd_sc_hd__buf_2
Xdn12 data_n vss vss dvdd dvdd dn12 sky130_fd_sc_hd__buf_2
Xdn13 data_n vss vss dvdd dvdd dn13 sky130_fd_sc_hd__buf_2
Xdn14 data_n vss vss dvdd dvdd dn14 sky130_fd_sc_hd__buf_2
Xdn15 data_n vss vss dvdd dvdd dn15 sky130_fd_sc_hd__buf_2
Xdn16 data_n vss vss dvdd dvdd dn16 sky130_fd_sc_hd__buf_2
Xdn17 data_n vss vss dvdd dvdd dn17 sky130_fd_sc_hd__buf_2
Xdn18 data_n vss vss dvdd dvdd dn18 sky130_fd_sc_hd__buf_2

* sensor enable from 200 ns to 250 ns
Venable enable 0 pwl(0 0 200n 0 200.08n {vddd} 250n {vddd} 250.08n 0)
Xenable enable vss vss dvdd dvdd sense_en sky130_fd_sc_hd__buf_2

.tran 0.1n 300n
.save v(vbn) v(vbc) v(ref_vbn) v(ref_vbc) i(vmeter) i(vsense)

* bias levels before the array switches
.meas tran vbn_v avg v(vbn) from=130n to=150n
.meas tran vbc_v avg v(vbc) from=130n to=150n

* settling: last exit from 1 mV of VBN and 2 mV of VBC
.meas tran vbn_settle when par('abs(v(vbn)-v(ref_vbn))')=1m cross=last from=0 to=150n
.meas tran vbc_settle when par('abs(v(vbc)-v(ref_vbc))')=2m cross=last from=0 to=150n
.meas tran settle_ns param='max(vbn_settle, vbc_settle)*1e9'

* ripple while the array switches
.meas tran vbc_max max v(vbc) from=170n to=200n
.meas tran vbc_min min v(vbc) from=170n to=200n
.meas tran vbc_ripple_mv param='(vbc_max-vbc_min)*1e3'
.meas tran vbn_max max v(vbn) from=170n to=200n
.meas tran vbn_min min v(vbn) from=170n to=200n
.meas tran vbn_ripple_mv param='(vbn_max-vbn_min)*1e3'

* sensor bias on and off
.meas tran ibsense_on avg i(vsense) from=230n to=250n
.meas tran ibsense_off avg i(vsense) from=280n to=300n
.meas tran ibsense_on_ua param='ibsense_on*1e6'
.meas tran ibsense_off_na param='ibsense_off*1e9'

* power including IREF
.meas tran supply_off avg i(vmeter) from=130n to=150n
.meas tran supply_on avg i(vmeter) from=230n to=250n
.meas tran power_idle_mw param='supply_off*vdd*1e3'
.meas tran power_mw param='supply_on*vdd*1e3'
.end
