Heltock ring frequencies at full scale and over range
.include common/harness.spice

* SUPPLY, BIAS AND CLOCK
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUT SEGMENTS
* +full scale, -full scale, vinp at vdd with vinn at 0, then the reverse.
* The sources float on vcm, so the rail segments use vcm as found by the
* start of the run. heltock.ring holds the matching windows.
.param vcm_level = 0.45
vsignal_p signal_p vcm pwl(0 0.2 200n 0.2 201n -0.2 350n -0.2
+ 351n {vdd - vcm_level} 500n {vdd - vcm_level} 501n {-vcm_level})
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm pwl(0 -0.2 200n -0.2 201n 0.2 350n 0.2
+ 351n {-vcm_level} 500n {-vcm_level} 501n {vdd - vcm_level})
rsource_n signal_n vinn 1k

* START-UP KICK
* Start-up has a bench of its own; here both rings leave the balanced
* operating point at once.
.ic v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set wr_singlescale
set wr_vecnames
* A plain operating point fails at fast_hot on the balanced rings, so vcm is
* read at the start of a short transient, which honours the kick.
save vcm
tran 100p 1n
let common = v(vcm)[0]
alterparam vcm_level = $&common
reset
save xcore.tp0 xcore.tpb0 xcore.tn0 xcore.tnb0 vinp vinn
tran 100p 650n
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
wrdata ring.txt tap_p tap_n
.endc
.end
