Heltock closed-loop mode at a DC input
.include common/harness_cl.spice

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u

* INPUT ABOUT VCM_CL, DIFFERENTIAL
.param vin = 0
vsignal_p signal_p vcm_cl {vin / 2}
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm_cl {-vin / 2}
rsource_n signal_n vinn 1k

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

.tran 100p 1.2u

* OPERATING POINT
* The integrating capacitors hold the loop's state, and a plain operating
* point would drive the summing nodes to a rail against a static DAC. Both
* start at the common mode, and both rings leave the balanced point at once.
.ic v(xcore.sp)=0.79 v(xcore.sn)=0.79 v(xcore.xnode.zp)=0.79 v(xcore.xnode.zn)=0.79
+ v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set wr_singlescale
set wr_vecnames
save vdd i(vsupply) clk_logic xcore.sp xcore.sn xcore.ctrlp xcore.ctrln vcm_cl
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ settle
run

* POWER
meas tran supply_current avg i(vsupply) from=0.2u to=1.2u
meas tran supply_volts avg v(vdd) from=0.2u to=1.2u
let power = -supply_current * supply_volts * 1000
echo "analog_power_mw = $&power"

* WAVES FOR THE COUNT
let v1 = v(xcore.sp) - v(xcore.sn)
wrdata whole_cl.txt clk_logic v1 vcm_cl settle
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
.endc
.end
