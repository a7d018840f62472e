Heltock closed-loop start-up from a 1 us supply ramp
.include common/harness_cl.spice

* SUPPLY, BIAS AND CLOCK
* The bias current ramps with the supply, as the MCU's bias generator would.
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
ibias vdd ibias pwl(0 0 1u 20u)
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUT
* A lock point away from mid-scale, +0.18 V about vcm_cl.
vsignal_p signal_p vcm_cl 0.09
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm_cl -0.09
rsource_n signal_n vinn 1k

.control
set wr_singlescale
set wr_vecnames
save vdd clk_logic xcore.sp xcore.sn xcore.vring
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
tran 100p 2.2u
let v1 = v(xcore.sp) - v(xcore.sn)
let rail = v(xcore.vring)
let supply = v(vdd)
wrdata startup_cl.txt clk_logic v1 rail supply
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
.endc
.end
