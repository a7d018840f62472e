Heltock retiming registers, delay from the sampling edge
.include common/logic_pin.spice

.param cm_low = 0.1
.param cm_high = 0.8
.param vstep = 5m
.param rtap = 10k

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clk_source clk 50

* CLOCK TREE
xtree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 clk_logic vdd 0 clock_tree

* INPUTS
* As in the sampler bench, the sign flips in every reset phase, so each q
* rises after the second sampling edge and falls after the third.
vlow_p low_p 0 pwl(0 {cm_low-vstep/2} 7n {cm_low-vstep/2} 7.1n {cm_low+vstep/2} 17n {cm_low+vstep/2} 17.1n {cm_low-vstep/2})
vlow_n low_n 0 pwl(0 {cm_low+vstep/2} 7n {cm_low+vstep/2} 7.1n {cm_low-vstep/2} 17n {cm_low-vstep/2} 17.1n {cm_low+vstep/2})
vhigh_p high_p 0 pwl(0 {cm_high-vstep/2} 7n {cm_high-vstep/2} 7.1n {cm_high+vstep/2} 17n {cm_high+vstep/2} 17.1n {cm_high-vstep/2})
vhigh_n high_n 0 pwl(0 {cm_high+vstep/2} 7n {cm_high+vstep/2} 7.1n {cm_high-vstep/2} 17n {cm_high-vstep/2} 17.1n {cm_high+vstep/2})
rlow_p low_p inp_low {rtap}
rlow_n low_n inn_low {rtap}
rhigh_p high_p inp_high {rtap}
rhigh_n high_n inn_high {rtap}

* SAMPLERS
* qp0 comes from the low common mode and qn0 from the high one. The other
* inputs sit 0.2 V apart, so they resolve at once.
vbias_p bias_p 0 0.6
vbias_n bias_n 0 0.4
xsp0 inp_low inn_low ck0 qp0 qpb0 vdd 0 sampler
xsp1 bias_p bias_n ck1 qp1 qpb1 vdd 0 sampler
xsp2 bias_p bias_n ck2 qp2 qpb2 vdd 0 sampler
xsp3 bias_p bias_n ck3 qp3 qpb3 vdd 0 sampler
xsp4 bias_p bias_n ck4 qp4 qpb4 vdd 0 sampler
xsp5 bias_p bias_n ck5 qp5 qpb5 vdd 0 sampler
xsp6 bias_p bias_n ck6 qp6 qpb6 vdd 0 sampler
xsp7 bias_p bias_n ck7 qp7 qpb7 vdd 0 sampler
xsp8 bias_p bias_n ck8 qp8 qpb8 vdd 0 sampler
xsp9 bias_p bias_n ck9 qp9 qpb9 vdd 0 sampler
xsp10 bias_p bias_n ck10 qp10 qpb10 vdd 0 sampler
xsn0 inp_high inn_high ck11 qn0 qnb0 vdd 0 sampler
xsn1 bias_p bias_n ck12 qn1 qnb1 vdd 0 sampler
xsn2 bias_p bias_n ck13 qn2 qnb2 vdd 0 sampler
xsn3 bias_p bias_n ck14 qn3 qnb3 vdd 0 sampler
xsn4 bias_p bias_n ck15 qn4 qnb4 vdd 0 sampler
xsn5 bias_p bias_n ck16 qn5 qnb5 vdd 0 sampler
xsn6 bias_p bias_n ck17 qn6 qnb6 vdd 0 sampler
xsn7 bias_p bias_n ck18 qn7 qnb7 vdd 0 sampler
xsn8 bias_p bias_n ck19 qn8 qnb8 vdd 0 sampler
xsn9 bias_p bias_n ck20 qn9 qnb9 vdd 0 sampler
xsn10 bias_p bias_n ck21 qn10 qnb10 vdd 0 sampler

* REGISTERS
xretime clk_logic
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ clk_retime vdd 0 retime
xpin_clk clk_retime vdd_logic 0 logic_pin

* LOADS
* Each registered bit drives an XOR of the DAC (about 4 fF) and a logic pin.
cxor_p0 rp0 0 4f
xpin_rp0 rp0 vdd_logic 0 logic_pin
cxor_p1 rp1 0 4f
xpin_rp1 rp1 vdd_logic 0 logic_pin
cxor_p2 rp2 0 4f
xpin_rp2 rp2 vdd_logic 0 logic_pin
cxor_p3 rp3 0 4f
xpin_rp3 rp3 vdd_logic 0 logic_pin
cxor_p4 rp4 0 4f
xpin_rp4 rp4 vdd_logic 0 logic_pin
cxor_p5 rp5 0 4f
xpin_rp5 rp5 vdd_logic 0 logic_pin
cxor_p6 rp6 0 4f
xpin_rp6 rp6 vdd_logic 0 logic_pin
cxor_p7 rp7 0 4f
xpin_rp7 rp7 vdd_logic 0 logic_pin
cxor_p8 rp8 0 4f
xpin_rp8 rp8 vdd_logic 0 logic_pin
cxor_p9 rp9 0 4f
xpin_rp9 rp9 vdd_logic 0 logic_pin
cxor_p10 rp10 0 4f
xpin_rp10 rp10 vdd_logic 0 logic_pin
cxor_n0 rn0 0 4f
xpin_rn0 rn0 vdd_logic 0 logic_pin
cxor_n1 rn1 0 4f
xpin_rn1 rn1 vdd_logic 0 logic_pin
cxor_n2 rn2 0 4f
xpin_rn2 rn2 vdd_logic 0 logic_pin
cxor_n3 rn3 0 4f
xpin_rn3 rn3 vdd_logic 0 logic_pin
cxor_n4 rn4 0 4f
xpin_rn4 rn4 vdd_logic 0 logic_pin
cxor_n5 rn5 0 4f
xpin_rn5 rn5 vdd_logic 0 logic_pin
cxor_n6 rn6 0 4f
xpin_rn6 rn6 vdd_logic 0 logic_pin
cxor_n7 rn7 0 4f
xpin_rn7 rn7 vdd_logic 0 logic_pin
cxor_n8 rn8 0 4f
xpin_rn8 rn8 vdd_logic 0 logic_pin
cxor_n9 rn9 0 4f
xpin_rn9 rn9 vdd_logic 0 logic_pin
cxor_n10 rn10 0 4f
xpin_rn10 rn10 vdd_logic 0 logic_pin

.control
save vdd ck0 ck11 clk_logic clk_retime qp0 qn0 rp0 rn0
tran 5p 30n
let half = v(vdd)[0]/2

* DELAYS
* A sampler evaluates from the falling edge of its own clock pin (the rising
* edge of clk), so every delay is taken from ck0 or ck11 falling. Each result
* starts negative, so a measure that fails stops the run.
let clock_delay_s = -1
let qp_rise_s = -1
let qp_fall_s = -1
let qn_rise_s = -1
let qn_fall_s = -1
let rp_rise_s = -1
let rp_fall_s = -1
let rn_rise_s = -1
let rn_fall_s = -1
meas tran clock_delay_s trig v(ck0) val=$&half td=10n fall=1 targ v(clk_retime) val=$&half td=10n rise=1
meas tran qp_rise_s trig v(ck0) val=$&half td=10n fall=1 targ v(qp0) val=$&half td=10n rise=1
meas tran qp_fall_s trig v(ck0) val=$&half td=20n fall=1 targ v(qp0) val=$&half td=20n fall=1
meas tran qn_rise_s trig v(ck11) val=$&half td=10n fall=1 targ v(qn0) val=$&half td=10n rise=1
meas tran qn_fall_s trig v(ck11) val=$&half td=20n fall=1 targ v(qn0) val=$&half td=20n fall=1
meas tran rp_rise_s trig v(ck0) val=$&half td=10n fall=1 targ v(rp0) val=$&half td=10n rise=1
meas tran rp_fall_s trig v(ck0) val=$&half td=20n fall=1 targ v(rp0) val=$&half td=20n fall=1
meas tran rn_rise_s trig v(ck11) val=$&half td=10n fall=1 targ v(rn0) val=$&half td=10n rise=1
meas tran rn_fall_s trig v(ck11) val=$&half td=20n fall=1 targ v(rn0) val=$&half td=20n fall=1
if clock_delay_s < 0 | qp_rise_s < 0 | qp_fall_s < 0 | qn_rise_s < 0 | qn_fall_s < 0 | rp_rise_s < 0 | rp_fall_s < 0 | rn_rise_s < 0 | rn_fall_s < 0
  echo "ERROR: a retiming delay could not be measured"
  quit 1
end

* FIGURES
let clock_delay_ns = clock_delay_s*1e9
let qp_rise_ns = qp_rise_s*1e9
let qp_fall_ns = qp_fall_s*1e9
let qn_rise_ns = qn_rise_s*1e9
let qn_fall_ns = qn_fall_s*1e9
let rp_rise_ns = rp_rise_s*1e9
let rp_fall_ns = rp_fall_s*1e9
let rn_rise_ns = rn_rise_s*1e9
let rn_fall_ns = rn_fall_s*1e9
let q_ns = max(max(qp_rise_ns, qp_fall_ns), max(qn_rise_ns, qn_fall_ns))
let r_ns = max(max(rp_rise_ns, rp_fall_ns), max(rn_rise_ns, rn_fall_ns))
let setup_ns = clock_delay_ns - q_ns
echo "retime_clock_delay_ns = $&clock_delay_ns"
echo "rp_rise_delay_ns = $&rp_rise_ns"
echo "rp_fall_delay_ns = $&rp_fall_ns"
echo "rn_rise_delay_ns = $&rn_rise_ns"
echo "rn_fall_delay_ns = $&rn_fall_ns"
echo "q_delay_ns = $&q_ns"
echo "r_delay_ns = $&r_ns"
echo "setup_ns = $&setup_ns"
.endc

.end
