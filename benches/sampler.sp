Heltock sampler clock-to-output with 5 mV input

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm = {vdd/2}
.param vstep = 5m
.param rtap = 10k

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* CLOCK TREE
xtree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 clk_logic vdd 0 clock_tree
xlogic clk_logic 0 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfxtp_1
cwlogic clk_logic 0 20f $ estimated wire load to the logic

* INPUT
* The sign flips in every precharge phase, so q has to move at each of the
* second and third edges.
vinp tapp 0 pwl(0 {vcm-vstep/2} 7n {vcm-vstep/2} 7.1n {vcm+vstep/2} 17n {vcm+vstep/2} 17.1n {vcm-vstep/2})
vinn tapn 0 pwl(0 {vcm+vstep/2} 7n {vcm+vstep/2} 7.1n {vcm-vstep/2} 17n {vcm-vstep/2} 17.1n {vcm+vstep/2})
rinp tapp inp {rtap}
rinn tapn inn {rtap}

* SAMPLER UNDER TEST
xdut inp inn ck0 q qb vdd 0 sampler
xloadq q 0 0 0 vdd vdd loadq_q sky130_fd_sc_hd__dfxtp_1
xloadqb qb 0 0 0 vdd vdd loadqb_q sky130_fd_sc_hd__dfxtp_1
cwq q 0 10f $ estimated wire load to the logic
cwqb qb 0 10f $ estimated wire load to the logic

* OTHER SAMPLERS
* Their inputs sit 0.2 V apart so they resolve at once and cost no time steps.
vbiasp biasp 0 {vcm+0.1}
vbiasn biasn 0 {vcm-0.1}
xs1 biasp biasn ck1 q1 qb1 vdd 0 sampler
xs2 biasp biasn ck2 q2 qb2 vdd 0 sampler
xs3 biasp biasn ck3 q3 qb3 vdd 0 sampler
xs4 biasp biasn ck4 q4 qb4 vdd 0 sampler
xs5 biasp biasn ck5 q5 qb5 vdd 0 sampler
xs6 biasp biasn ck6 q6 qb6 vdd 0 sampler
xs7 biasp biasn ck7 q7 qb7 vdd 0 sampler
xs8 biasp biasn ck8 q8 qb8 vdd 0 sampler
xs9 biasp biasn ck9 q9 qb9 vdd 0 sampler
xs10 biasp biasn ck10 q10 qb10 vdd 0 sampler
xs11 biasp biasn ck11 q11 qb11 vdd 0 sampler
xs12 biasp biasn ck12 q12 qb12 vdd 0 sampler
xs13 biasp biasn ck13 q13 qb13 vdd 0 sampler
xs14 biasp biasn ck14 q14 qb14 vdd 0 sampler
xs15 biasp biasn ck15 q15 qb15 vdd 0 sampler
xs16 biasp biasn ck16 q16 qb16 vdd 0 sampler
xs17 biasp biasn ck17 q17 qb17 vdd 0 sampler
xs18 biasp biasn ck18 q18 qb18 vdd 0 sampler
xs19 biasp biasn ck19 q19 qb19 vdd 0 sampler
xs20 biasp biasn ck20 q20 qb20 vdd 0 sampler
xs21 biasp biasn ck21 q21 qb21 vdd 0 sampler

.control
save ck0 q qb vdd
tran 5p 25n
let half = v(vdd)[0]/2
meas tran delay_rise_s trig v(ck0) val=$&half td=10n rise=1 targ v(q) val=$&half td=10n rise=1
meas tran delay_fall_s trig v(ck0) val=$&half td=20n rise=1 targ v(q) val=$&half td=20n fall=1
let delay_rise_ns = delay_rise_s*1e9
let delay_fall_ns = delay_fall_s*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
