glorz calibration at code 255

* every data bit high
vdata data_level 0 {vddd}

.include calibration.inc
.end
