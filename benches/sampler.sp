Heltock sampler clock-to-output with 5 mV input at both ends of the tap crossing range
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
xpin_clk clk_logic vdd_logic 0 logic_pin

* INPUTS
* The sign flips in every reset phase, so q must rise after the second
* evaluating edge and fall after the third.
vlow_p low_p 0 pwl(0 {cm_low-vstep/2} 7n {cm_low-vstep/2} 7.1n {cm_low+vstep/2} 17n {cm_low+vstep/2} 17.1n {cm_low-vstep/2})
vlow_n low_n 0 pwl(0 {cm_low+vstep/2} 7n {cm_low+vstep/2} 7.1n {cm_low-vstep/2} 17n {cm_low-vstep/2} 17.1n {cm_low+vstep/2})
vhigh_p high_p 0 pwl(0 {cm_high-vstep/2} 7n {cm_high-vstep/2} 7.1n {cm_high+vstep/2} 17n {cm_high+vstep/2} 17.1n {cm_high-vstep/2})
vhigh_n high_n 0 pwl(0 {cm_high+vstep/2} 7n {cm_high+vstep/2} 7.1n {cm_high-vstep/2} 17n {cm_high-vstep/2} 17.1n {cm_high+vstep/2})
rlow_p low_p inp_low {rtap}
rlow_n low_n inn_low {rtap}
rhigh_p high_p inp_high {rtap}
rhigh_n high_n inn_high {rtap}

* SAMPLERS UNDER TEST
xlow inp_low inn_low ck0 q_low qb_low vdd 0 sampler
xpin_q_low q_low vdd_logic 0 logic_pin
xpin_qb_low qb_low vdd_logic 0 logic_pin
xhigh inp_high inn_high ck11 q_high qb_high vdd 0 sampler
xpin_q_high q_high vdd_logic 0 logic_pin
xpin_qb_high qb_high vdd_logic 0 logic_pin

* OTHER SAMPLERS
* Their inputs sit 0.2 V apart so they resolve at once and cost no time steps.
vbias_p bias_p 0 0.6
vbias_n bias_n 0 0.4
xs1 bias_p bias_n ck1 q1 qb1 vdd 0 sampler
xs2 bias_p bias_n ck2 q2 qb2 vdd 0 sampler
xs3 bias_p bias_n ck3 q3 qb3 vdd 0 sampler
xs4 bias_p bias_n ck4 q4 qb4 vdd 0 sampler
xs5 bias_p bias_n ck5 q5 qb5 vdd 0 sampler
xs6 bias_p bias_n ck6 q6 qb6 vdd 0 sampler
xs7 bias_p bias_n ck7 q7 qb7 vdd 0 sampler
xs8 bias_p bias_n ck8 q8 qb8 vdd 0 sampler
xs9 bias_p bias_n ck9 q9 qb9 vdd 0 sampler
xs10 bias_p bias_n ck10 q10 qb10 vdd 0 sampler
xs12 bias_p bias_n ck12 q12 qb12 vdd 0 sampler
xs13 bias_p bias_n ck13 q13 qb13 vdd 0 sampler
xs14 bias_p bias_n ck14 q14 qb14 vdd 0 sampler
xs15 bias_p bias_n ck15 q15 qb15 vdd 0 sampler
xs16 bias_p bias_n ck16 q16 qb16 vdd 0 sampler
xs17 bias_p bias_n ck17 q17 qb17 vdd 0 sampler
xs18 bias_p bias_n ck18 q18 qb18 vdd 0 sampler
xs19 bias_p bias_n ck19 q19 qb19 vdd 0 sampler
xs20 bias_p bias_n ck20 q20 qb20 vdd 0 sampler
xs21 bias_p bias_n ck21 q21 qb21 vdd 0 sampler

.control
save vdd ck0 ck11 clk q_low q_high qb_low qb_high clk_logic
tran 5p 25n
let half = v(vdd)[0]/2

* DELAYS
* The samplers evaluate from the falling edge of their own clock pin. Each
* result starts negative, so a measure that fails leaves a value that stops
* the run instead of a stale one.
let delay_low_rise_s = -1
let delay_low_fall_s = -1
let delay_high_rise_s = -1
let delay_high_fall_s = -1
meas tran delay_low_rise_s trig v(ck0) val=$&half td=10n fall=1 targ v(q_low) val=$&half td=10n rise=1
meas tran delay_low_fall_s trig v(ck0) val=$&half td=20n fall=1 targ v(q_low) val=$&half td=20n fall=1
meas tran delay_high_rise_s trig v(ck11) val=$&half td=10n fall=1 targ v(q_high) val=$&half td=10n rise=1
meas tran delay_high_fall_s trig v(ck11) val=$&half td=20n fall=1 targ v(q_high) val=$&half td=20n fall=1
if delay_low_rise_s < 0 | delay_low_fall_s < 0 | delay_high_rise_s < 0 | delay_high_fall_s < 0
  echo "ERROR: a sampler delay could not be measured"
  quit 1
end
let delay_low_rise_ns = delay_low_rise_s*1e9
let delay_low_fall_ns = delay_low_fall_s*1e9
let delay_high_rise_ns = delay_high_rise_s*1e9
let delay_high_fall_ns = delay_high_fall_s*1e9
let delay_ns = max(max(delay_low_rise_ns, delay_low_fall_ns), max(delay_high_rise_ns, delay_high_fall_ns))
echo "delay_low_rise_ns = $&delay_low_rise_ns"
echo "delay_low_fall_ns = $&delay_low_fall_ns"
echo "delay_high_rise_ns = $&delay_high_rise_ns"
echo "delay_high_fall_ns = $&delay_high_fall_ns"
echo "delay_ns = $&delay_ns"

* CLOCK SKEW
* The logic's falling edge against the samplers' rising edge, which starts
* their reset. A skew may have either sign, so its failed value is 1 s.
let logic_skew_s = 1
meas tran logic_skew_s trig v(ck0) val=$&half td=10n rise=1 targ v(clk_logic) val=$&half td=10n fall=1
if logic_skew_s > 0.5
  echo "ERROR: the logic clock skew could not be measured"
  quit 1
end
let logic_skew_ps = logic_skew_s*1e12
echo "logic_skew_ps = $&logic_skew_ps"
.endc

.end
