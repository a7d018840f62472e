Heltock closed-loop DAC: unit currents, total and delay

* SUPPLIES AND BIAS
* Each block has its own supply source, so its power reads apart.
vsup_dac vdd_dac 0 {vdd}
vsup_node vdd_node 0 {vdd}
vsup_ref vdd_ref 0 {vdd}
ibias vdd_ref ibias 20u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsupply ibias vring vref vdd_ref 0 ring_supply

* SUMMING NODES
* The outputs are held where loop_node puts them with the DAC half on
* (cl_node prints the levels), each through its own ammeter.
.param sum_level = 0.78
vhold_p sp 0 {sum_level}
vhold_n sn 0 {sum_level}
vdac_p sp dac_p 0
vdac_n sn dac_n 0
vdrive_cm pin_cm vcm_cl 0
rsource_p pin_cm vinp 1k
rsource_n pin_cm vinn 1k
vsettle settle 0 0
xnode vinp vinn sp sn vcm_cl settle pbias vdd_node 0 loop_node
xdac dac_p dac_n
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ vref ibias pbias vdd_dac 0 feedback_dac

* REGISTER-LIKE DRIVE OF UNIT 0
* A clock-like source with 100 ps edges through two inverters of register
* size: rp0 rises at 10 ns and falls at 30 ns, rn0 rises at 50 ns and falls
* at 70 ns. The dc values serve the operating points.
.subckt drive_chain in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cwire out vss 5f
.ends drive_chain
vsup_logic vdd_logic 0 {vdd}
vclock_p clock_p 0 dc 0 pulse(0 {vdd} 10n 100p 100p 20n 200n)
vclock_n clock_n 0 dc 0 pulse(0 {vdd} 50n 100p 100p 20n 200n)
xchain_p clock_p rp0 vdd_logic 0 drive_chain
xchain_n clock_n rn0 vdd_logic 0 drive_chain

* STATIC INPUTS
vrp1 rp1 0 0
vrp2 rp2 0 0
vrp3 rp3 0 0
vrp4 rp4 0 0
vrp5 rp5 0 0
vrp6 rp6 0 0
vrp7 rp7 0 0
vrp8 rp8 0 0
vrp9 rp9 0 0
vrp10 rp10 0 0
vrn1 rn1 0 0
vrn2 rn2 0 0
vrn3 rn3 0 0
vrn4 rn4 0 0
vrn5 rn5 0 0
vrn6 rn6 0 0
vrn7 rn7 0 0
vrn8 rn8 0 0
vrn9 rn9 0 0
vrn10 rn10 0 0

.control
set noaskquit

* EVERY UNIT ON SN
op
let value = v(vdd_logic)
set vsupply = "$&value"
let value = i(vdac_p)
set base_p = "$&value"
let value = i(vdac_n)
set base_n = "$&value"
let value = -i(vsup_dac)*v(vdd_dac)*1e6
set dac_power = "$&value"
let value = -i(vsup_node)*v(vdd_node)*1e6
set node_power = "$&value"

* ONE UNIT AT A TIME ON SP
* A unit on sp reads directly; on sn it is the drop of the sn total when
* it leaves.
alter vclock_p dc = $vsupply
op
let value_p = i(vdac_p) - $base_p
let value_n = $base_n - i(vdac_n)
set unit_p0 = "$&value_p"
set unit_n0 = "$&value_n"
alter vclock_p dc = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  alter vrp$k dc = $vsupply
  op
  let value_p = i(vdac_p) - $base_p
  let value_n = $base_n - i(vdac_n)
  set unit_p$k = "$&value_p"
  set unit_n$k = "$&value_n"
  alter vrp$k dc = 0
end

* EVERY UNIT ON SP
foreach k 1 2 3 4 5 6 7 8 9 10
  alter vrp$k dc = $vsupply
end
alter vclock_p dc = $vsupply
op
let value = i(vdac_p)
set total_p = "$&value"
let value = i(vdac_n)
set leak_n = "$&value"
alter vclock_p dc = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  alter vrp$k dc = 0
end

* DELAY
* Unit 0 moves to sp on each rp0 or rn0 edge that makes the XOR high, and
* back on the other. The current is read where it crosses half its step.
tran 5p 90n
let mid = $vsupply/2
let level_p = $base_p + $unit_p0/2
meas tran delay_rp_rise trig v(rp0) val=$&mid rise=1 targ i(vdac_p) val=$&level_p rise=1
meas tran delay_rp_fall trig v(rp0) val=$&mid td=25n fall=1 targ i(vdac_p) val=$&level_p td=25n fall=1
meas tran delay_rn_rise trig v(rn0) val=$&mid td=45n rise=1 targ i(vdac_p) val=$&level_p td=45n rise=1
meas tran delay_rn_fall trig v(rn0) val=$&mid td=65n fall=1 targ i(vdac_p) val=$&level_p td=65n fall=1

* FIGURES
compose unit_p values $unit_p0 $unit_p1 $unit_p2 $unit_p3 $unit_p4 $unit_p5 $unit_p6 $unit_p7 $unit_p8 $unit_p9 $unit_p10
compose unit_n values $unit_n0 $unit_n1 $unit_n2 $unit_n3 $unit_n4 $unit_n5 $unit_n6 $unit_n7 $unit_n8 $unit_n9 $unit_n10
let unit_mean = (mean(unit_p) + mean(unit_n))/2
let error_p = abs(unit_p - unit_mean)
let error_n = abs(unit_n - unit_mean)
let unit_error_ppm = max(vecmax(error_p), vecmax(error_n))/unit_mean*1e6
let unit_spread_ppm = (max(vecmax(unit_p), vecmax(unit_n)) - min(vecmin(unit_p), vecmin(unit_n)))/unit_mean*1e6
let position_ppm = (mean(unit_p) - mean(unit_n))/unit_mean*1e6
let k = 0
while k < 11
  let value_p = unit_p[k]*1e6
  let value_n = unit_n[k]*1e6
  echo "unit{$&k}_sp_ua = $&value_p"
  echo "unit{$&k}_sn_ua = $&value_n"
  let k = k + 1
end
let total_sp_ua = $total_p*1e6
let total_sn_ua = $base_n*1e6
let unit_mean_ua = unit_mean*1e6
let unit_min_ua = min(vecmin(unit_p), vecmin(unit_n))*1e6
let unit_max_ua = max(vecmax(unit_p), vecmax(unit_n))*1e6
let off_leak_na = ($base_p + $leak_n)*1e9
let delay_rp_rise_ps = delay_rp_rise*1e12
let delay_rp_fall_ps = delay_rp_fall*1e12
let delay_rn_rise_ps = delay_rn_rise*1e12
let delay_rn_fall_ps = delay_rn_fall*1e12
let delay_max_ps = max(max(delay_rp_rise_ps, delay_rp_fall_ps), max(delay_rn_rise_ps, delay_rn_fall_ps))
echo "total_sp_ua = $&total_sp_ua"
echo "total_sn_ua = $&total_sn_ua"
echo "unit_mean_ua = $&unit_mean_ua"
echo "unit_min_ua = $&unit_min_ua"
echo "unit_max_ua = $&unit_max_ua"
echo "unit_error_ppm = $&unit_error_ppm"
echo "unit_spread_ppm = $&unit_spread_ppm"
echo "position_ppm = $&position_ppm"
echo "off_leak_na = $&off_leak_na"
echo "delay_rp_rise_ps = $&delay_rp_rise_ps"
echo "delay_rp_fall_ps = $&delay_rp_fall_ps"
echo "delay_rn_rise_ps = $&delay_rn_rise_ps"
echo "delay_rn_fall_ps = $&delay_rn_fall_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "dac_power_uw = $dac_power"
echo "node_power_uw = $node_power"
.endc
.end
