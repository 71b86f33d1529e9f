glorz calibration at code 255 with the sensor's noise added at the pins

* every data bit high
vdata data_level 0 {vddd}

* Add the sensor's noise as a differential current at the pins, a new Gaussian value at every
* rising clock edge, so that each zero half holds one value. make calibration-noise sets
* noise_uv to the sensor_noise run's pin_noise_uv, the per-cycle noise that the chain filters
* down to the whole decision noise, the part stored during offset storage included. The pins
* see 50 ohm differentially, so noise_uv of v_od takes noise_uv / 50 ohm. It has no default.
inoise outp outn dc 0 trrandom(2 5n 0 {noise_uv * 1e-6 / 50} 0)

.include calibration.inc
.end
