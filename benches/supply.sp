Heltock ring supply: loop gain, decoupling and step responses on its real load

* SUPPLY, BIAS AND INPUTS
* The supply steps 90 mV up, back, down and back from the corner's supply,
* inward where a step would leave 1.62 to 1.98 V; then iload adds 0.3 mA to
* the regulator's output and removes it, with the rings running at zero input.
* heltock.supply holds the matching edge times. over = 1 holds the inputs
* over range (vinp at vdd, vinn at 0 V) for the second loop gain.
.param step_up = {vdd + 0.09 <= 1.98 + 1e-6 ? 0.09 : -0.09}
.param step_down = {vdd - 0.09 >= 1.62 - 1e-6 ? -0.09 : 0.09}
.param vcm_level = 0.45
.param over = 0
vsupply vdd_source 0 pwl(0 {vdd} 300n {vdd} 301n {vdd + step_up} 800n {vdd + step_up}
+ 801n {vdd} 1300n {vdd} 1301n {vdd + step_down} 1800n {vdd + step_down} 1801n {vdd})
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u
vsignal_p signal_p vcm {over * (vdd - vcm_level)}
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm {-over * vcm_level}
rsource_n signal_n vinn 1k
vstep vring_out step 0
iload step 0 pwl(0 0 2300n 0 2301n 0.3m 2800n 0.3m 2801n 0)

* REGULATOR AND ITS LOAD
xsupply ibias vring_out vref vdd 0 ring_supply
vload vring_out vring 0
xbuffer vinp vinn ibias vcm ctrlp ctrln vring vdd 0 input_buffer
xrings ctrlp ctrln
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tpb7 tpb8 tpb9 tpb10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tnb7 tnb8 tnb9 tnb10
+ vring 0 ring_pair

* SAMPLER INPUTS AND TAP ROUTES
* One gate of the sampler's input device on every tap, its channel on vdd,
* and the core's estimated 8 fF route.
xgate_tp0 vdd tp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp1 vdd tp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp2 vdd tp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp3 vdd tp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp4 vdd tp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp5 vdd tp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp6 vdd tp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp7 vdd tp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp8 vdd tp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp9 vdd tp9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tp10 vdd tp10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb0 vdd tpb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb1 vdd tpb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb2 vdd tpb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb3 vdd tpb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb4 vdd tpb4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb5 vdd tpb5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb6 vdd tpb6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb7 vdd tpb7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb8 vdd tpb8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb9 vdd tpb9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tpb10 vdd tpb10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn0 vdd tn0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn1 vdd tn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn2 vdd tn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn3 vdd tn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn4 vdd tn4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn5 vdd tn5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn6 vdd tn6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn7 vdd tn7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn8 vdd tn8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn9 vdd tn9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tn10 vdd tn10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb0 vdd tnb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb1 vdd tnb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb2 vdd tnb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb3 vdd tnb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb4 vdd tnb4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb5 vdd tnb5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb6 vdd tnb6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb7 vdd tnb7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb8 vdd tnb8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb9 vdd tnb9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_tnb10 vdd tnb10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
croute_tp0 tp0 0 8f
croute_tp1 tp1 0 8f
croute_tp2 tp2 0 8f
croute_tp3 tp3 0 8f
croute_tp4 tp4 0 8f
croute_tp5 tp5 0 8f
croute_tp6 tp6 0 8f
croute_tp7 tp7 0 8f
croute_tp8 tp8 0 8f
croute_tp9 tp9 0 8f
croute_tp10 tp10 0 8f
croute_tpb0 tpb0 0 8f
croute_tpb1 tpb1 0 8f
croute_tpb2 tpb2 0 8f
croute_tpb3 tpb3 0 8f
croute_tpb4 tpb4 0 8f
croute_tpb5 tpb5 0 8f
croute_tpb6 tpb6 0 8f
croute_tpb7 tpb7 0 8f
croute_tpb8 tpb8 0 8f
croute_tpb9 tpb9 0 8f
croute_tpb10 tpb10 0 8f
croute_tn0 tn0 0 8f
croute_tn1 tn1 0 8f
croute_tn2 tn2 0 8f
croute_tn3 tn3 0 8f
croute_tn4 tn4 0 8f
croute_tn5 tn5 0 8f
croute_tn6 tn6 0 8f
croute_tn7 tn7 0 8f
croute_tn8 tn8 0 8f
croute_tn9 tn9 0 8f
croute_tn10 tn10 0 8f
croute_tnb0 tnb0 0 8f
croute_tnb1 tnb1 0 8f
croute_tnb2 tnb2 0 8f
croute_tnb3 tnb3 0 8f
croute_tnb4 tnb4 0 8f
croute_tnb5 tnb5 0 8f
croute_tnb6 tnb6 0 8f
croute_tnb7 tnb7 0 8f
croute_tnb8 tnb8 0 8f
croute_tnb9 tnb9 0 8f
croute_tnb10 tnb10 0 8f

* LOOP PROBE AND IMPEDANCE PROBE
* vprobe sits across the resistor between the divider's tap and the error
* amplifier's gate, so the loop is broken there for AC (voltage injection)
* and closed at DC. iprobe reads the impedance of vring.
vprobe xsupply.fbg xsupply.fb dc 0 ac 0
iprobe 0 vring dc 0 ac 0

* START-UP KICK
.ic v(tp0)={vdd} v(tpb0)=0 v(tn0)={vdd} v(tnb0)=0

.control
set wr_singlescale
set wr_vecnames

* LOOP GAIN AT ZERO INPUT
alter @vprobe[acmag] = 1
op
let common = v(vcm)
alterparam vcm_level = $&common
ac dec 20 1k 200meg
let loop_low = -v(xsupply.fb) / v(xsupply.fbg)
let mag_low = abs(loop_low)
let phase_low = cph(loop_low) * 180 / pi
wrdata supply_loop_low.txt mag_low phase_low

* IMPEDANCE OF VRING
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 3 190meg 210meg
let zmag = abs(v(vring))
let decoupling_pf = 1 / (2 * pi * 200e6 * zmag[1]) * 1e12
print decoupling_pf

* LOOP GAIN OVER RANGE
alter @iprobe[acmag] = 0
alter @vprobe[acmag] = 1
alterparam over = 1
reset
alter @vprobe[acmag] = 1
op
ac dec 20 1k 200meg
let loop_high = -v(xsupply.fb) / v(xsupply.fbg)
let mag_high = abs(loop_high)
let phase_high = cph(loop_high) * 180 / pi
wrdata supply_loop_high.txt mag_high phase_high

* STEP RESPONSES
alterparam over = 0
reset
save vring vload#branch vstep#branch
tran 100p 3400n
let rail = v(vring)
let load = i(vload)
let step_load = i(vstep)
wrdata supply_steps.txt rail load step_load
.endc
.end
