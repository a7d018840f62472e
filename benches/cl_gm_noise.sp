Heltock closed-loop transconductor, input-referred noise of v1

.param vcm_loop = 0.8
.param vring_level = 1.44

* SUPPLIES AND BIAS
* vring is a quiet source at the regulator's level, so the figure is the
* transconductor's own noise, with that of its control diodes.
vsupply vdd 0 {vdd}
vring vring 0 {vring_level}
ibias vdd ibias 20u

* INPUT
* Noiseless controlled sources split v1 about the common mode, so the
* summing nodes add no noise of their own.
vcm cm 0 {vcm_loop}
vinput v1 0 dc 0 ac 1
einput_p sp cm v1 0 0.5
einput_n sn cm v1 0 -0.5

xgm sp sn ibias ctrlp ctrln vring vdd 0 loop_gm

.control
* Ten points a decade from 100 kHz, so 1 MHz is the eleventh.
noise v(ctrlp,ctrln) vinput dec 10 100k 10meg
setplot noise1
let at_1mhz = frequency[10]
let density_1mhz = inoise_spectrum[10]*1e9
let density_100khz = inoise_spectrum[0]*1e9
echo "frequency_hz = $&at_1mhz"
echo "noise_nv_per_rthz_1mhz = $&density_1mhz"
echo "noise_nv_per_rthz_100khz = $&density_100khz"
.endc

.end
