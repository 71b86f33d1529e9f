glorz calibration at code 255 from power-up

* every data bit high, rising with DVDD
vdata data_level 0 pwl(0 0 10n {vddd})

.include calibration.inc

* Ramp the supplies and IREF from zero in 10 ns, and release reset 152.5 ns later, between two
* clock edges and past the least delay of 150 ns that a chip must give glorz after power-up
.param power_start=0
.param reset_time=162.5n
.end
