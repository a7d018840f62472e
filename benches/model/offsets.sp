Heltock model: input offset of the 22 samplers
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/common/logic_pin.spice

* Common modes of each ring's taps at their crossings, and the ramp's span.
* heltock.characterise sets the common modes from the sweep.
.param cm_p = 0.45
.param cm_n = 0.45
.param span = 0.18

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clk_source clk 50
xtree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 clk_logic vdd 0 clock_tree
xpin_clk clk_logic vdd_logic 0 logic_pin

* RAMPS
* The differential input rises slowly from -span/2 to +span/2, so every
* sampler sees one decision flip near its own offset.
vramp_pp ramp_pp 0 pwl(0 {cm_p - span/4} 502n {cm_p + span/4})
vramp_pn ramp_pn 0 pwl(0 {cm_p + span/4} 502n {cm_p - span/4})
vramp_np ramp_np 0 pwl(0 {cm_n - span/4} 502n {cm_n + span/4})
vramp_nn ramp_nn 0 pwl(0 {cm_n + span/4} 502n {cm_n - span/4})

* SAMPLERS
* Each input has its own source resistance, so one sampler's kick-back
* does not reach another.
rsp0_p ramp_pp inp0 10k
rsp0_n ramp_pn inbp0 10k
xsp0 inp0 inbp0 ck0 qp0 qbp0 vdd 0 sampler
xpin_qp0 qp0 vdd_logic 0 logic_pin
rsp1_p ramp_pp inp1 10k
rsp1_n ramp_pn inbp1 10k
xsp1 inp1 inbp1 ck1 qp1 qbp1 vdd 0 sampler
xpin_qp1 qp1 vdd_logic 0 logic_pin
rsp2_p ramp_pp inp2 10k
rsp2_n ramp_pn inbp2 10k
xsp2 inp2 inbp2 ck2 qp2 qbp2 vdd 0 sampler
xpin_qp2 qp2 vdd_logic 0 logic_pin
rsp3_p ramp_pp inp3 10k
rsp3_n ramp_pn inbp3 10k
xsp3 inp3 inbp3 ck3 qp3 qbp3 vdd 0 sampler
xpin_qp3 qp3 vdd_logic 0 logic_pin
rsp4_p ramp_pp inp4 10k
rsp4_n ramp_pn inbp4 10k
xsp4 inp4 inbp4 ck4 qp4 qbp4 vdd 0 sampler
xpin_qp4 qp4 vdd_logic 0 logic_pin
rsp5_p ramp_pp inp5 10k
rsp5_n ramp_pn inbp5 10k
xsp5 inp5 inbp5 ck5 qp5 qbp5 vdd 0 sampler
xpin_qp5 qp5 vdd_logic 0 logic_pin
rsp6_p ramp_pp inp6 10k
rsp6_n ramp_pn inbp6 10k
xsp6 inp6 inbp6 ck6 qp6 qbp6 vdd 0 sampler
xpin_qp6 qp6 vdd_logic 0 logic_pin
rsp7_p ramp_pp inp7 10k
rsp7_n ramp_pn inbp7 10k
xsp7 inp7 inbp7 ck7 qp7 qbp7 vdd 0 sampler
xpin_qp7 qp7 vdd_logic 0 logic_pin
rsp8_p ramp_pp inp8 10k
rsp8_n ramp_pn inbp8 10k
xsp8 inp8 inbp8 ck8 qp8 qbp8 vdd 0 sampler
xpin_qp8 qp8 vdd_logic 0 logic_pin
rsp9_p ramp_pp inp9 10k
rsp9_n ramp_pn inbp9 10k
xsp9 inp9 inbp9 ck9 qp9 qbp9 vdd 0 sampler
xpin_qp9 qp9 vdd_logic 0 logic_pin
rsp10_p ramp_pp inp10 10k
rsp10_n ramp_pn inbp10 10k
xsp10 inp10 inbp10 ck10 qp10 qbp10 vdd 0 sampler
xpin_qp10 qp10 vdd_logic 0 logic_pin
rsn0_p ramp_np inn0 10k
rsn0_n ramp_nn inbn0 10k
xsn0 inn0 inbn0 ck11 qn0 qbn0 vdd 0 sampler
xpin_qn0 qn0 vdd_logic 0 logic_pin
rsn1_p ramp_np inn1 10k
rsn1_n ramp_nn inbn1 10k
xsn1 inn1 inbn1 ck12 qn1 qbn1 vdd 0 sampler
xpin_qn1 qn1 vdd_logic 0 logic_pin
rsn2_p ramp_np inn2 10k
rsn2_n ramp_nn inbn2 10k
xsn2 inn2 inbn2 ck13 qn2 qbn2 vdd 0 sampler
xpin_qn2 qn2 vdd_logic 0 logic_pin
rsn3_p ramp_np inn3 10k
rsn3_n ramp_nn inbn3 10k
xsn3 inn3 inbn3 ck14 qn3 qbn3 vdd 0 sampler
xpin_qn3 qn3 vdd_logic 0 logic_pin
rsn4_p ramp_np inn4 10k
rsn4_n ramp_nn inbn4 10k
xsn4 inn4 inbn4 ck15 qn4 qbn4 vdd 0 sampler
xpin_qn4 qn4 vdd_logic 0 logic_pin
rsn5_p ramp_np inn5 10k
rsn5_n ramp_nn inbn5 10k
xsn5 inn5 inbn5 ck16 qn5 qbn5 vdd 0 sampler
xpin_qn5 qn5 vdd_logic 0 logic_pin
rsn6_p ramp_np inn6 10k
rsn6_n ramp_nn inbn6 10k
xsn6 inn6 inbn6 ck17 qn6 qbn6 vdd 0 sampler
xpin_qn6 qn6 vdd_logic 0 logic_pin
rsn7_p ramp_np inn7 10k
rsn7_n ramp_nn inbn7 10k
xsn7 inn7 inbn7 ck18 qn7 qbn7 vdd 0 sampler
xpin_qn7 qn7 vdd_logic 0 logic_pin
rsn8_p ramp_np inn8 10k
rsn8_n ramp_nn inbn8 10k
xsn8 inn8 inbn8 ck19 qn8 qbn8 vdd 0 sampler
xpin_qn8 qn8 vdd_logic 0 logic_pin
rsn9_p ramp_np inn9 10k
rsn9_n ramp_nn inbn9 10k
xsn9 inn9 inbn9 ck20 qn9 qbn9 vdd 0 sampler
xpin_qn9 qn9 vdd_logic 0 logic_pin
rsn10_p ramp_np inn10 10k
rsn10_n ramp_nn inbn10 10k
xsn10 inn10 inbn10 ck21 qn10 qbn10 vdd 0 sampler
xpin_qn10 qn10 vdd_logic 0 logic_pin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ramp_pp ramp_pn ramp_np ramp_nn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10
* Only the decisions' signs are read, so the time step may be long.
tran 500p 502n
let input_p = v(ramp_pp) - v(ramp_pn)
let input_n = v(ramp_np) - v(ramp_nn)
foreach node ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17
+ ck18 ck19 ck20 ck21 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qn0 qn1 qn2 qn3 qn4 qn5
+ qn6 qn7 qn8 qn9 qn10
  let $node = v($node)
end
wrdata offsets.txt input_p input_n ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12
+ ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10
.endc
.end
