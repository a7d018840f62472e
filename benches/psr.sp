Heltock supply rejection with the rings running
.include common/harness.spice

* SEGMENTS
* heltock.psr holds the same lengths and reads the last 100 ns of each.
* Every segment that starts with a supply step lasts until the rings' rail
* has settled within 0.5 mV, with about 15 ns to spare: 219 to 224 ns after
* a step over 20 samples at tt, and up to about 240 ns at slow_cold, where
* the first Kdiff segment returns to 1.62 V. The post prints the smallest
* margin. The first one also waits for the rings and the rail to settle
* from the start, and the +0.36 V base segment for the buffer after its
* input step (220 and 226 ns at fast_hot, sample 2).
.param base_zero = 340n
.param stepped = 340n
.param kdiff_plus = 350n
.param kdiff_minus = 150n
.param base_offset = 200n
.param base_full = 350n
.param t1 = {base_zero}
.param t2 = {t1 + stepped}
.param t3 = {t2 + stepped}
.param t4 = {t3 + kdiff_plus}
.param t5 = {t4 + kdiff_minus}
.param t6 = {t5 + base_offset}
.param t7 = {t6 + stepped}
.param t8 = {t7 + stepped}
.param t9 = {t8 + base_full}
.param t10 = {t9 + stepped}
.param t11 = {t10 + stepped}

* SUPPLY STEPS
* 90 mV each way from the corner's supply, inward where a step would leave
* 1.62 to 1.98 V, at zero input, at +20 mV and at +0.36 V.
.param step_up = {vdd + 0.09 <= 1.98 + 1e-6 ? 0.09 : -0.09}
.param step_down = {vdd - 0.09 >= 1.62 - 1e-6 ? -0.09 : 0.09}
vsupply vdd_source 0 pwl(0 {vdd} {t1} {vdd} {t1 + 1n} {vdd + step_up} {t2} {vdd + step_up}
+ {t2 + 1n} {vdd + step_down} {t3} {vdd + step_down} {t3 + 1n} {vdd} {t6} {vdd}
+ {t6 + 1n} {vdd + step_up} {t7} {vdd + step_up} {t7 + 1n} {vdd + step_down} {t8} {vdd + step_down}
+ {t8 + 1n} {vdd} {t9} {vdd} {t9 + 1n} {vdd + step_up} {t10} {vdd + step_up}
+ {t10 + 1n} {vdd + step_down} {t11} {vdd + step_down})
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUT SEGMENTS
* Zero input for the first steps, +50 mV then -50 mV differential at the base
* supply for Kdiff, then +20 mV and +0.36 V for the same steps again. Rings
* that pulled each other into lock at zero input would hide their mismatch
* there.
vsignal_p signal_p vcm pwl(0 0 {t3} 0 {t3 + 1n} 0.025 {t4} 0.025 {t4 + 1n} -0.025 {t5} -0.025
+ {t5 + 1n} 0.01 {t8} 0.01 {t8 + 1n} 0.18)
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm pwl(0 0 {t3} 0 {t3 + 1n} -0.025 {t4} -0.025 {t4 + 1n} 0.025 {t5} 0.025
+ {t5 + 1n} -0.01 {t8} -0.01 {t8 + 1n} -0.18)
rsource_n signal_n vinn 1k

* START-UP KICK
* Start-up has a bench of its own; here both rings leave the balanced
* operating point at once.
.ic v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set wr_singlescale
set wr_vecnames
save xcore.tp0 xcore.tpb0 xcore.tn0 xcore.tnb0 xcore.vring
* t11
tran 100p 3430n
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
let rail = v(xcore.vring)
wrdata psr.txt tap_p tap_n rail
.endc
.end
