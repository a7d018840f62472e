Heltock ring start-up from a 1 us supply ramp
.include common/harness.spice

* SUPPLY, BIAS AND CLOCK
* The bias current ramps with the supply, as the MCU's bias generator would.
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
ibias vdd ibias pwl(0 0 1u 20u)
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUTS AT VCM
vsignal_p signal_p vcm 0
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm 0
rsource_n signal_n vinn 1k

.control
set wr_singlescale
set wr_vecnames
save xcore.tp0 xcore.tpb0 xcore.tn0 xcore.tnb0 xcore.ctrlp xcore.ctrln xcore.vring vdd
tran 100p 1.45u
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
let supply = v(vdd)
let rail = v(xcore.vring)
wrdata startup.txt tap_p tap_n supply rail

* CONTROL LINES AGAINST THE SUPPLY
let ctrlp_over = vecmax(v(xcore.ctrlp) - v(vdd))
let ctrln_over = vecmax(v(xcore.ctrln) - v(vdd))
echo "ctrlp_over_vdd_v = $&ctrlp_over"
echo "ctrln_over_vdd_v = $&ctrln_over"
.endc
.end
