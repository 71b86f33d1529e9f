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
inoise 0 noise_level dc 0 trrandom(2 5n 0 {noise_uv * 1e-6} 0)
rnoise noise_level 0 1
rgate noise_level noise_gated 1k
snoise noise_gated 0 cal_done 0 noise_stop
.model noise_stop sw vt={0.5*vddd} vh=0.1 ron=1 roff=1g
gnoise outn outp noise_gated 0 {1/50}

.include calibration.inc
.end
