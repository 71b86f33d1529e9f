glorz calibration at code 0

* every data bit low
vdata data_level 0 0

.include calibration.inc
.end
