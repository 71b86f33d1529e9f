glorz calibration at code 255 with the sensor's noise added at the pins

* every data bit high
vdata data_level 0 {vddd}

* Add the sensor's noise as a differential current at the pins, a new Gaussian value at every
* rising clock edge, so that each zero half holds one value. make calibration-noise sets
* noise_uv to the sensor_noise run's pin_noise_uv, the per-cycle noise that the chain filters
* down to one search's fresh decision noise. The stored noise is left out, because it changes sign
* with SWAP and the mean of the two searches cancels it. The pins see 50 ohm differentially, so
* noise_uv of v_od takes noise_uv / 50 ohm. The noise stops at CAL_DONE, so that the offset after
* calibration is read without it. It has no default.
vnoise noise_level 0 dc 0 trrandom(2 5n 0 {noise_uv * 1e-6} 0)
bnoise outp outn i={1/50}*v(noise_level)*(v(cal_done) < {0.5*vddd} ? 1 : 0)

.include calibration.inc
.end
