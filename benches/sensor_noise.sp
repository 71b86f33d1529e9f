offset sensor input-referred noise estimate

* Supply the rails
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vboard board 0 {vdd}

* Hold the sensor in its amplify state while it tracks
vclock clkd 0 0
vsense sense_en 0 {vddd}
vautozero autozero 0 0
vstrobe strobe_en 0 0
ibsense avdd ibsense 20u

* Load the pins as on the board, with zero-half currents
rloadp board outp 50
rloadn board outn 50
rdiff outp outn 100
cloadp outp 0 1p
cloadn outn 0 1p
ipdc outp 0 2m
indc outn 0 2m

* Apply the test signal in series with INP
vin outn inp dc 0 ac 1
x1 inp outp clkd sense_en autozero strobe_en ibsense decision avdd 0 dvdd 0 offset_sensor
cdecision decision 0 5f

* Start the retiming latches out of autozero
.nodeset v(x1.autozero_aligned)=0 v(x1.autozero_sampled)=0

* Use the sparse solver, because KLU breaks .noise
.options klu=0 sparse=1

.control
ac lin 1 1meg 1meg
let chain_gain = abs(v(x1.latch_in_p)-v(x1.latch_in_n))
noise v(x1.latch_in_p, x1.latch_in_n) vin dec 20 1meg 10g
setplot noise2
* Divide the output noise by the 1 MHz gain, since the input-referred total grows without bound past the chain's bandwidth
let preamp_noise_uv = onoise_total/ac1.chain_gain*1e6
* Add kT/C of both 1 pF hold capacitors, counted once as a differential sample
let hold_ktc_uv = sqrt(2*1.380649e-23*($temp+273.15)/1e-12)*1e6
let total_noise_uv = sqrt(preamp_noise_uv^2 + hold_ktc_uv^2)
let chain_gain = ac1.chain_gain
print chain_gain preamp_noise_uv hold_ktc_uv total_noise_uv
.endc

.end
