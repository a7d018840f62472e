Heltock supply rejection with the rings running
.include common/harness.spice

* SUPPLY STEPS
* 90 mV each way from the corner's supply, inward where a step would leave
* 1.62 to 1.98 V, at zero input, at +20 mV and at +0.36 V. heltock.psr holds
* the matching windows.
.param step_up = {vdd + 0.09 <= 1.98 + 1e-6 ? 0.09 : -0.09}
.param step_down = {vdd - 0.09 >= 1.62 - 1e-6 ? -0.09 : 0.09}
vsupply vdd_source 0 pwl(0 {vdd} 200n {vdd} 201n {vdd + step_up} 350n {vdd + step_up}
+ 351n {vdd + step_down} 500n {vdd + step_down} 501n {vdd} 1000n {vdd}
+ 1001n {vdd + step_up} 1150n {vdd + step_up} 1151n {vdd + step_down} 1300n {vdd + step_down}
+ 1301n {vdd} 1550n {vdd} 1551n {vdd + step_up} 1700n {vdd + step_up}
+ 1701n {vdd + step_down} 1850n {vdd + step_down})
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUT SEGMENTS
* Zero input for the first steps, +50 mV then -50 mV differential at the base
* supply for Kdiff, then +20 mV and +0.36 V for the same steps again. Rings
* that pulled each other into lock at zero input would hide their mismatch
* there. The buffer has a tail of about 25 ns after an input step, so the
* base segments at +20 mV and +0.36 V settle for 100 and 150 ns.
vsignal_p signal_p vcm pwl(0 0 500n 0 501n 0.025 650n 0.025 651n -0.025 800n -0.025
+ 801n 0.01 1300n 0.01 1301n 0.18)
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm pwl(0 0 500n 0 501n -0.025 650n -0.025 651n 0.025 800n 0.025
+ 801n -0.01 1300n -0.01 1301n -0.18)
rsource_n signal_n vinn 1k

* START-UP KICK
* Start-up has a bench of its own; here both rings leave the balanced
* operating point at once.
.ic v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set wr_singlescale
set wr_vecnames
save xcore.tp0 xcore.tpb0 xcore.tn0 xcore.tnb0
tran 100p 1850n
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
wrdata psr.txt tap_p tap_n
.endc
.end
