Heltock closed-loop transconductor, ring frequencies against v1
.option klu
.include common/logic_pin.spice

.param vcm_loop = 0.8

* SUPPLIES, BIAS AND CLOCK
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vlogic vdd_logic 0 {vdd}
ibias vdd ibias 20u
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clk_source clk 50

* METERS
* Zero-volt sources split loop_gm's own draw from vdd and from the ring rail.
vmeter_vdd vdd vdd_gm 0
vmeter_ring vring vring_gm 0

* V1 STAIRCASE
* 11 levels of 150 ns about the loop node's common mode; each window opens
* 30 ns into its level and holds at least three periods of the slower ring.
vstep_p step_p cm pwl(0 -30m 229n -30m 230n -20m 379n -20m 380n -15m
+ 529n -15m 530n -10m 679n -10m 680n -5m 829n -5m 830n 0m
+ 979n 0m 980n 5m 1129n 5m 1130n 10m 1279n 10m 1280n 15m
+ 1429n 15m 1430n 20m 1579n 20m 1580n 30m)
vstep_n step_n cm pwl(0 30m 229n 30m 230n 20m 379n 20m 380n 15m
+ 529n 15m 530n 10m 679n 10m 680n 5m 829n 5m 830n 0m
+ 979n 0m 980n -5m 1129n -5m 1130n -10m 1279n -10m 1280n -15m
+ 1429n -15m 1430n -20m 1579n -20m 1580n -30m)
vcm cm 0 {vcm_loop}
rsource_p step_p sp 2k
rsource_n step_n sn 2k

* BLOCKS
xsupply ibias vring vref vdd 0 ring_supply
xgm sp sn ibias ctrlp ctrln vring_gm vdd_gm 0 loop_gm
xrings ctrlp ctrln
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tpb7 tpb8 tpb9 tpb10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tnb7 tnb8 tnb9 tnb10
+ vring 0 ring_pair
xclocks clk
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
+ ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21
+ clk_logic vdd 0 clock_tree
xpin_clk clk_logic vdd_logic 0 logic_pin

* SAMPLERS
xsp0 tp0 tpb0 ck0 qp0 qpb0 vdd 0 sampler
xsp1 tp1 tpb1 ck1 qp1 qpb1 vdd 0 sampler
xsp2 tp2 tpb2 ck2 qp2 qpb2 vdd 0 sampler
xsp3 tp3 tpb3 ck3 qp3 qpb3 vdd 0 sampler
xsp4 tp4 tpb4 ck4 qp4 qpb4 vdd 0 sampler
xsp5 tp5 tpb5 ck5 qp5 qpb5 vdd 0 sampler
xsp6 tp6 tpb6 ck6 qp6 qpb6 vdd 0 sampler
xsp7 tp7 tpb7 ck7 qp7 qpb7 vdd 0 sampler
xsp8 tp8 tpb8 ck8 qp8 qpb8 vdd 0 sampler
xsp9 tp9 tpb9 ck9 qp9 qpb9 vdd 0 sampler
xsp10 tp10 tpb10 ck10 qp10 qpb10 vdd 0 sampler
xsn0 tn0 tnb0 ck11 qn0 qnb0 vdd 0 sampler
xsn1 tn1 tnb1 ck12 qn1 qnb1 vdd 0 sampler
xsn2 tn2 tnb2 ck13 qn2 qnb2 vdd 0 sampler
xsn3 tn3 tnb3 ck14 qn3 qnb3 vdd 0 sampler
xsn4 tn4 tnb4 ck15 qn4 qnb4 vdd 0 sampler
xsn5 tn5 tnb5 ck16 qn5 qnb5 vdd 0 sampler
xsn6 tn6 tnb6 ck17 qn6 qnb6 vdd 0 sampler
xsn7 tn7 tnb7 ck18 qn7 qnb7 vdd 0 sampler
xsn8 tn8 tnb8 ck19 qn8 qnb8 vdd 0 sampler
xsn9 tn9 tnb9 ck20 qn9 qnb9 vdd 0 sampler
xsn10 tn10 tnb10 ck21 qn10 qnb10 vdd 0 sampler

* TAP ROUTES
croute_tp0 tp0 0 8f
croute_tpb0 tpb0 0 8f
croute_tp1 tp1 0 8f
croute_tpb1 tpb1 0 8f
croute_tp2 tp2 0 8f
croute_tpb2 tpb2 0 8f
croute_tp3 tp3 0 8f
croute_tpb3 tpb3 0 8f
croute_tp4 tp4 0 8f
croute_tpb4 tpb4 0 8f
croute_tp5 tp5 0 8f
croute_tpb5 tpb5 0 8f
croute_tp6 tp6 0 8f
croute_tpb6 tpb6 0 8f
croute_tp7 tp7 0 8f
croute_tpb7 tpb7 0 8f
croute_tp8 tp8 0 8f
croute_tpb8 tpb8 0 8f
croute_tp9 tp9 0 8f
croute_tpb9 tpb9 0 8f
croute_tp10 tp10 0 8f
croute_tpb10 tpb10 0 8f
croute_tn0 tn0 0 8f
croute_tnb0 tnb0 0 8f
croute_tn1 tn1 0 8f
croute_tnb1 tnb1 0 8f
croute_tn2 tn2 0 8f
croute_tnb2 tnb2 0 8f
croute_tn3 tn3 0 8f
croute_tnb3 tnb3 0 8f
croute_tn4 tn4 0 8f
croute_tnb4 tnb4 0 8f
croute_tn5 tn5 0 8f
croute_tnb5 tnb5 0 8f
croute_tn6 tn6 0 8f
croute_tnb6 tnb6 0 8f
croute_tn7 tn7 0 8f
croute_tnb7 tnb7 0 8f
croute_tn8 tn8 0 8f
croute_tnb8 tnb8 0 8f
croute_tn9 tn9 0 8f
croute_tnb9 tnb9 0 8f
croute_tn10 tn10 0 8f
croute_tnb10 tnb10 0 8f

* START-UP KICK
.ic v(tp0)={vdd} v(tpb0)=0 v(tn0)={vdd} v(tnb0)=0

.control
save tp0 tpb0 tn0 tnb0 ctrlp ctrln vring sp sn xgm.mp xgm.mn xgm.t2 i(vmeter_vdd) i(vmeter_ring)
tran 100p 1730n
let tap_p = v(tp0) - v(tpb0)
let tap_n = v(tn0) - v(tnb0)

* FREQUENCY AT EACH LEVEL
* Three whole periods from the first rising crossing in each window. A figure
* starts at -1, so a window without its crossings prints a negative frequency.
let fp = vector(11)
let fn = vector(11)
let index = 0
let start = 110n
foreach level m60 m40 m30 m20 m10 0 p10 p20 p30 p40 p60
  let t1 = -1
  let t4 = -2
  meas tran t1 when tap_p=0 rise=1 td=$&start
  meas tran t4 when tap_p=0 rise=4 td=$&start
  let fp[index] = 3/(t4 - t1)/1e6
  let t1 = -1
  let t4 = -2
  meas tran t1 when tap_n=0 rise=1 td=$&start
  meas tran t4 when tap_n=0 rise=4 td=$&start
  let fn[index] = 3/(t4 - t1)/1e6
  let fp_level = fp[index]
  let fn_level = fn[index]
  echo "fp_mhz_$level = $&fp_level"
  echo "fn_mhz_$level = $&fn_level"
  let index = index + 1
  let start = start + 150n
end

* CENTRE AND SLOPE
* Kv from the central differences over 10 and 20 mV, extrapolated so that
* the cubic term of the limiting pair drops out.
let diff = fp - fn
let f0 = (fp[5] + fn[5])/2
let slope_10 = (diff[6] - diff[4])/0.02
let slope_20 = (diff[7] - diff[3])/0.04
let kv = (4*slope_10 - slope_20)/3
let diff_m60 = diff[0]
let diff_p60 = diff[10]
echo "f0_mhz = $&f0"
echo "kv_mhz_per_v = $&kv"
echo "diff_mhz_m60 = $&diff_m60"
echo "diff_mhz_p60 = $&diff_p60"

* HEADROOM AT BOTH ENDS
* Drain-source voltage of the centre cascodes and the limiting pair, the
* lowest of the four in the first and the last window.
let from = 110n
foreach level m60 p60
  let to = from + 120n
  meas tran ctrlp_v avg v(ctrlp) from=$&from to=$&to
  meas tran ctrln_v avg v(ctrln) from=$&from to=$&to
  meas tran mp_v avg v(xgm.mp) from=$&from to=$&to
  meas tran mn_v avg v(xgm.mn) from=$&from to=$&to
  meas tran t2_v avg v(xgm.t2) from=$&from to=$&to
  let cascode = min(ctrlp_v - mp_v, ctrln_v - mn_v)
  let pair = min(ctrlp_v - t2_v, ctrln_v - t2_v)
  let headroom = min(cascode, pair)
  let mirror = min(mp_v, mn_v)
  echo "headroom_v_$level = $&headroom"
  echo "cascode_vds_v_$level = $&cascode"
  echo "pair_vds_v_$level = $&pair"
  echo "mirror_vds_v_$level = $&mirror"
  echo "ctrlp_v_$level = $&ctrlp_v"
  echo "ctrln_v_$level = $&ctrln_v"
  let from = 1610n
end

* CURRENTS
meas tran idd avg i(vmeter_vdd) from=860n to=980n
meas tran iring avg i(vmeter_ring) from=860n to=980n
meas tran vring_v avg v(vring) from=860n to=980n
let idd_ua = idd*1e6
let iring_ua = iring*1e6
echo "gm_vdd_ua = $&idd_ua"
echo "gm_vring_ua = $&iring_ua"
echo "vring_v = $&vring_v"
.endc

.end
