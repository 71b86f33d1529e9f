Current array static levels, unit current and output resistance

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
Vvss vss 0 0
Iref avdd iref 62.75u

Xbias iref vss vbn vbc ibsense avdd vss bias_gen
Xarray dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 vbn vbc outp outn vss current_array

* board load, with ammeters into the pins; the OUTP one later lowers the pin by 0.3 V
Rp avdd load_p 50
Rn avdd load_n 50
Rd load_p load_n 100
Cp load_p 0 1p
Cn load_n 0 1p
Vip load_p outp pwl(0 0 74n 0 74.1n 0.3)
Vin load_n outn 0

* gate drive: code 255, code 0, code 1, the zero half, then code 255 again
Vp_main p_main 0 pwl(0 {vddd} 20n {vddd} 20.08n 0 50n 0 50.08n {vddd})
Vp_lsb p_lsb 0 pwl(0 {vddd} 20n {vddd} 20.08n 0 35n 0 35.08n {vddd})
Vn_main n_main 0 pwl(0 0 20n 0 20.08n {vddd} 65n {vddd} 65.08n 0)
Vn_lsb n_lsb 0 pwl(0 0 20n 0 20.08n {vddd} 35n {vddd} 35.08n 0 50n 0 50.08n {vddd} 65n {vddd} 65.08n 0)
Xdp0 p_main vss vss dvdd dvdd dp0 sky130_fd_sc_hd__buf_2
Xdp1 p_main vss vss dvdd dvdd dp1 sky130_fd_sc_hd__buf_2
Xdp2 p_main vss vss dvdd dvdd dp2 sky130_fd_sc_hd__buf_2
Xdp3 p_main vss vss dvdd dvdd dp3 sky130_fd_sc_hd__buf_2
Xdp4 p_main vss vss dvdd dvdd dp4 sky130_fd_sc_hd__buf_2
Xdp5 p_main vss vss dvdd dvdd dp5 sky130_fd_sc_hd__buf_2
Xdp6 p_main vss vss dvdd dvdd dp6 sky130_fd_sc_hd__buf_2
Xdp7 p_main vss vss dvdd dvdd dp7 sky130_fd_sc_hd__buf_2
Xdp8 p_main vss vss dvdd dvdd dp8 sky130_fd_sc_hd__buf_2
Xdp9 p_main vss vss dvdd dvdd dp9 sky130_fd_sc_hd__buf_2
Xdp10 p_main vss vss dvdd dvdd dp10 sky130_fd_sc_hd__buf_2
Xdp11 p_main vss vss dvdd dvdd dp11 sky130_fd_sc_hd__buf_2
Xdp12 p_main vss vss dvdd dvdd dp12 sky130_fd_sc_hd__buf_2
Xdp13 p_main vss vss dvdd dvdd dp13 sky130_fd_sc_hd__buf_2
Xdp14 p_main vss vss dvdd dvdd dp14 sky130_fd_sc_hd__buf_2
Xdp15 p_lsb vss vss dvdd dvdd dp15 sky130_fd_sc_hd__buf_2
Xdp16 p_main vss vss dvdd dvdd dp16 sky130_fd_sc_hd__buf_2
Xdp17 p_main vss vss dvdd dvdd dp17 sky130_fd_sc_hd__buf_2
Xdp18 p_main vss vss dvdd dvdd dp18 sky130_fd_sc_hd__buf_2
Xdn0 n_main vss vss dvdd dvdd dn0 sky130_fd_sc_hd__buf_2
Xdn1 n_main vss vss dvdd dvdd dn1 sky130_fd_sc_hd__buf_2
Xdn2 n_main vss vss dvdd dvdd dn2 sky130_fd_sc_hd__buf_2
Xdn3 n_main vss vss dvdd dvdd dn3 sky130_fd_sc_hd__buf_2
Xdn4 n_main vss vss dvdd dvdd dn4 sky130_fd_sc_hd__buf_2
Xdn5 n_main vss vss dvdd dvdd dn5 sky130_fd_sc_hd__buf_2
Xdn6 n_main vss vss dvdd dvdd dn6 sky130_fd_sc_hd__buf_2
Xdn7 n_main vss vss dvdd dvdd dn7 sky130_fd_sc_hd__buf_2
Xdn8 n_main vss vss dvdd dvdd dn8 sky130_fd_sc_hd__buf_2
Xdn9 n_main vss vss dvdd dvdd dn9 sky130_fd_sc_hd__buf_2
Xdn10 n_main vss vss dvdd dvdd dn10 sky130_fd_sc_hd__buf_2
Xdn11 n_main vss vss dvdd dvdd dn11 sky130_fd_sc_hd__buf_2
Xdn12 n_main vss vss dvdd dvdd dn12 sky130_fd_sc_hd__buf_2
Xdn13 n_main vss vss dvdd dvdd dn13 sky130_fd_sc_hd__buf_2
Xdn14 n_main vss vss dvdd dvdd dn14 sky130_fd_sc_hd__buf_2
Xdn15 n_lsb vss vss dvdd dvdd dn15 sky130_fd_sc_hd__buf_2
Xdn16 n_main vss vss dvdd dvdd dn16 sky130_fd_sc_hd__buf_2
Xdn17 n_main vss vss dvdd dvdd dn17 sky130_fd_sc_hd__buf_2
Xdn18 n_main vss vss dvdd dvdd dn18 sky130_fd_sc_hd__buf_2

.tran 0.1n 85n
.save v(outp) v(outn) i(vip) i(vin) v(xarray.middle0[0]) v(xarray.middle15) v(xarray.middle18[0])
+ @m.xarray.xms15.msky130_fd_pr__nfet_01v8[vdsat]

* pin currents at code 255
.meas tran ip_255 avg i(vip) from=15n to=20n
.meas tran in_255 avg i(vin) from=15n to=20n
.meas tran i_outp_255_ma param='ip_255*1e3'
.meas tran i_outn_255_ma param='in_255*1e3'

* pin currents at code 0
.meas tran ip_0 avg i(vip) from=30n to=35n
.meas tran in_0 avg i(vin) from=30n to=35n
.meas tran i_outp_0_ma param='ip_0*1e3'
.meas tran i_outn_0_ma param='in_0*1e3'

* unit current from code 1 and from full scale
.meas tran ip_1 avg i(vip) from=45n to=50n
.meas tran lsb_ua param='(ip_1-ip_0)*1e6'
.meas tran lsb_fs_ua param='(ip_255-ip_0)/255*1e6'

* zero half split
.meas tran ip_zero avg i(vip) from=60n to=65n
.meas tran in_zero avg i(vin) from=60n to=65n
.meas tran split_ua param='(ip_zero-in_zero)*1e6'

* output voltage in each state
.meas tran vod_255_mv avg par('(v(outn)-v(outp))*1e3') from=15n to=20n
.meas tran vod_0_mv avg par('(v(outn)-v(outp))*1e3') from=30n to=35n
.meas tran vod_1_mv avg par('(v(outn)-v(outp))*1e3') from=45n to=50n
.meas tran vod_zero_mv avg par('(v(outn)-v(outp))*1e3') from=60n to=65n

* source margin above Vdsat at code 255
* Vdsat is read from the one-unit cell because ngspice cannot address arrayed instances, and every source has the same size and bias.
.meas tran drain_unary avg v(xarray.middle0[0]) from=15n to=20n
.meas tran drain_lsb avg v(xarray.middle15) from=15n to=20n
.meas tran drain_msb avg v(xarray.middle18[0]) from=15n to=20n
.meas tran vdsat avg @m.xarray.xms15.msky130_fd_pr__nfet_01v8[vdsat] from=15n to=20n
.meas tran source_margin_mv param='(min(min(drain_unary, drain_lsb), drain_msb)-vdsat)*1e3'

* output resistance of one unit, from the 255 units on OUTP at code 255
.meas tran ip_high avg i(vip) from=70n to=74n
.meas tran ip_low avg i(vip) from=80n to=85n
.meas tran rout_unit_mohm param='255*0.3/(ip_low-ip_high)/1e6'
.end
