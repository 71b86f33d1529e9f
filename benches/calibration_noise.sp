glorz calibration at code 255 with the sensor's noise added at the pins

* every data bit high
vdata data_level 0 {vddd}

* Add the sensor's input-referred noise as a differential current at the pins, a new
* Gaussian value at every rising clock edge, so that each zero half holds one value.
* The pins see 50 ohm differentially, so noise_uv of v_od takes noise_uv / 50 ohm.
* noise_uv has no default here: make calibration-noise sets it from the sensor_noise run.
inoise outp outn dc 0 trrandom(2 5n 0 {noise_uv * 1e-6 / 50} 0)

.include calibration.inc
.end
