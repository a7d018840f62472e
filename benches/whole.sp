Heltock whole circuit at a DC input, logic in d_cosim
.include common/harness.spice

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u

* INPUT ABOUT VCM, DIFFERENTIAL
.param vin = 0.2
vsignal_p signal_p vcm {vin / 2}
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm {-vin / 2}
rsource_n signal_n vinn 1k

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* LOGIC
asense [clk_logic qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10]
+ [d_clk d_qp0 d_qp1 d_qp2 d_qp3 d_qp4 d_qp5 d_qp6 d_qp7 d_qp8 d_qp9 d_qp10
+ d_qn0 d_qn1 d_qn2 d_qn3 d_qn4 d_qn5 d_qn6 d_qn7 d_qn8 d_qn9 d_qn10] sense_bridge
adsp [d_clk d_qp0 d_qp1 d_qp2 d_qp3 d_qp4 d_qp5 d_qp6 d_qp7 d_qp8 d_qp9 d_qp10
+ d_qn0 d_qn1 d_qn2 d_qn3 d_qn4 d_qn5 d_qn6 d_qn7 d_qn8 d_qn9 d_qn10]
+ [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_overload
+ d_tp10 d_tp9 d_tp8 d_tp7 d_tp6 d_tp5 d_tp4 d_tp3 d_tp2 d_tp1 d_tp0
+ d_tn10 d_tn9 d_tn8 d_tn7 d_tn6 d_tn5 d_tn4 d_tn3 d_tn2 d_tn1 d_tn0] dsp
aword [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_overload]
+ [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid overload] word_bridge
atest [d_tp10 d_tp9 d_tp8 d_tp7 d_tp6 d_tp5 d_tp4 d_tp3 d_tp2 d_tp1 d_tp0
+ d_tn10 d_tn9 d_tn8 d_tn7 d_tn6 d_tn5 d_tn4 d_tn3 d_tn2 d_tn1 d_tn0]
+ [test_p10 test_p9 test_p8 test_p7 test_p6 test_p5 test_p4 test_p3 test_p2 test_p1 test_p0
+ test_n10 test_n9 test_n8 test_n7 test_n6 test_n5 test_n4 test_n3 test_n2 test_n1 test_n0] word_bridge

* The bridges' delays are set on purpose: XSPICE defaults them to 1 ns.
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dsp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heltock_cosim.vvp"] delay=10p
.model word_bridge dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

.tran 100p 1.65u

* START-UP KICK
* Start-up has a bench of its own; here both rings leave the balanced
* operating point at once.
.ic v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set wr_singlescale
set wr_vecnames
save vdd vdd_source i(vsupply) xcore.tp0 xcore.tpb0 xcore.tn0 xcore.tnb0 clk_logic
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid overload
+ test_p0 test_p1 test_p2 test_p3 test_p4 test_p5 test_p6 test_p7 test_p8 test_p9 test_p10 test_n0 test_n1 test_n2 test_n3 test_n4 test_n5 test_n6 test_n7 test_n8 test_n9 test_n10
run

* POWER AFTER START-UP
meas tran supply_current avg i(vsupply) from=0.3u to=1.65u
meas tran supply_volts avg v(vdd) from=0.3u to=1.65u
let power = -supply_current * supply_volts * 1000
echo "analog_power_mw = $&power"

* WAVES FOR THE EDGE COUNT
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
wrdata whole.txt tap_p tap_n clk_logic c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid overload
+ test_p0 test_p1 test_p2 test_p3 test_p4 test_p5 test_p6 test_p7 test_p8 test_p9 test_p10
+ test_n0 test_n1 test_n2 test_n3 test_n4 test_n5 test_n6 test_n7 test_n8 test_n9 test_n10
.endc
.end
