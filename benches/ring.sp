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
* Every tap is written, for the crossing levels that the samplers see.
save xcore.tp0 xcore.tpb0 xcore.tp1 xcore.tpb1 xcore.tp2 xcore.tpb2 xcore.tp3 xcore.tpb3
+ xcore.tp4 xcore.tpb4 xcore.tp5 xcore.tpb5 xcore.tp6 xcore.tpb6 xcore.tp7 xcore.tpb7
+ xcore.tp8 xcore.tpb8 xcore.tp9 xcore.tpb9 xcore.tp10 xcore.tpb10 xcore.tn0 xcore.tnb0
+ xcore.tn1 xcore.tnb1 xcore.tn2 xcore.tnb2 xcore.tn3 xcore.tnb3 xcore.tn4 xcore.tnb4
+ xcore.tn5 xcore.tnb5 xcore.tn6 xcore.tnb6 xcore.tn7 xcore.tnb7 xcore.tn8 xcore.tnb8
+ xcore.tn9 xcore.tnb9 xcore.tn10 xcore.tnb10
tran 100p 650n
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
foreach tap tp0 tpb0 tp1 tpb1 tp2 tpb2 tp3 tpb3 tp4 tpb4 tp5 tpb5 tp6 tpb6 tp7 tpb7
+ tp8 tpb8 tp9 tpb9 tp10 tpb10 tn0 tnb0 tn1 tnb1 tn2 tnb2 tn3 tnb3 tn4 tnb4 tn5 tnb5
+ tn6 tnb6 tn7 tnb7 tn8 tnb8 tn9 tnb9 tn10 tnb10
  let $tap = v(xcore.$tap)
end
wrdata ring.txt tap_p tap_n tp0 tpb0 tp1 tpb1 tp2 tpb2 tp3 tpb3 tp4 tpb4 tp5 tpb5 tp6 tpb6
+ tp7 tpb7 tp8 tpb8 tp9 tpb9 tp10 tpb10 tn0 tnb0 tn1 tnb1 tn2 tnb2 tn3 tnb3 tn4 tnb4 tn5
+ tnb5 tn6 tnb6 tn7 tnb7 tn8 tnb8 tn9 tnb9 tn10 tnb10
.endc
.end
