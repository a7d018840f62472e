Heltock input buffer transfer, headroom and power

* SUPPLY AND BIAS
vsup vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 20u

* INPUTS ABOUT VCM
vdp psource vcm dc 0
vdn nsource vcm dc 0
rsp psource vinp 1k
rsn nsource vinn 1k

xsupply ibias vring vref vdd 0 ring_supply
xdut vinp vinn ibias vcm ctrlp ctrln vring vdd 0 input_buffer

* RING AUXILIARY LOAD
.subckt aux_load ctrl vdd
xa1 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa2 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa3 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa4 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa5 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa6 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa7 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa8 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa9 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa10 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa11 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa12 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa13 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa14 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa15 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa16 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa17 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa18 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa19 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa20 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa21 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xa22 vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
cwire ctrl 0 20f
.ends aux_load

xloadp ctrlp vring aux_load
xloadn ctrln vring aux_load

* CONTROL CURRENT MONITORS
* Each monitor is a copy of the control diode (16 auxiliary units) whose drain
* follows the control voltage, so it carries Ictl and shows the units' threshold.
* It has its own supply to keep it out of the block's power. Under mismatch the
* monitor and the diode differ by their own thresholds, so offset is taken at
* the mirror output with --schematic (build/dev_buffer/mc.sp).
.subckt diode_copy d g s
xu1 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu2 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu3 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu4 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu5 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu6 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu7 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu8 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu9 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu10 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu11 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu12 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu13 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu14 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu15 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xu16 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
.ends diode_copy

emon vmon 0 vring 0 1
vmonp vmon monsp 0
vmonn vmon monsn 0
emonp mondp 0 ctrlp 0 1
emonn mondn 0 ctrln 0 1
xmonp mondp ctrlp monsp diode_copy
xmonn mondn ctrln monsn diode_copy

.control
set noaskquit
save v(vdd) v(vring) v(vcm) v(ctrlp) v(ctrln) i(vsup) i(vmonp) i(vmonn)
save v(xdut.sp) v(xdut.sn) v(xdut.fp) v(xdut.fn) v(xdut.pbias) v(xdut.rs)
save @m.xmonp.xu1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmonn.xu1.msky130_fd_pr__pfet_01v8_lvt[vth]

* ZERO INPUT
tran 5n 1u uic
meas tran vcm_v avg v(vcm) from=0.8u to=1u
meas tran ipz avg i(vmonp) from=0.8u to=1u
meas tran inz avg i(vmonn) from=0.8u to=1u
meas tran isup avg i(vsup) from=0.8u to=1u
meas tran vsupply avg v(vdd) from=0.8u to=1u
meas tran vrail avg v(vring) from=0.8u to=1u
meas tran vrs avg v(xdut.rs) from=0.8u to=1u
let power = -isup*vsupply*1e3
let rep = vsupply - vrs
set vcm_zero = "$&vcm_v"
set vdd_zero = "$&vsupply"
set vring_zero = "$&vrail"
set ip_zero = "$&ipz"
set in_zero = "$&inz"
set power_zero = "$&power"
set ds_replica = "$&rep"

* FULL SCALE, BOTH POLARITIES
foreach polarity 1 -1
  let dp = 0.2*$polarity
  let dn = -0.2*$polarity
  alter vdp dc=$&dp
  alter vdn dc=$&dn
  tran 5n 1u uic
  meas tran ip avg i(vmonp) from=0.8u to=1u
  meas tran in avg i(vmonn) from=0.8u to=1u
  meas tran vgp avg v(ctrlp) from=0.8u to=1u
  meas tran vgn avg v(ctrln) from=0.8u to=1u
  meas tran vsp avg v(xdut.sp) from=0.8u to=1u
  meas tran vsn avg v(xdut.sn) from=0.8u to=1u
  meas tran vfp avg v(xdut.fp) from=0.8u to=1u
  meas tran vfn avg v(xdut.fn) from=0.8u to=1u
  meas tran vpb avg v(xdut.pbias) from=0.8u to=1u
  meas tran vcm_fs avg v(vcm) from=0.8u to=1u
  meas tran vthp avg @m.xmonp.xu1.msky130_fd_pr__pfet_01v8_lvt[vth] from=0.8u to=1u
  meas tran vthn avg @m.xmonn.xu1.msky130_fd_pr__pfet_01v8_lvt[vth] from=0.8u to=1u
  let odp = $vring_zero - vgp - abs(vthp)
  let odn = $vring_zero - vgn - abs(vthn)
  let ds1 = $vdd_zero - vsp
  let ds2 = $vdd_zero - vsn
  let ds3 = vgp - vfp
  let ds4 = vgn - vfn
  echo "polarity $polarity: vsp=$&vsp vsn=$&vsn vgp=$&vgp vgn=$&vgn vfp=$&vfp vfn=$&vfn vthp=$&vthp vthn=$&vthn vpb=$&vpb"
  if $polarity > 0
    set ip_max = "$&ip"
    set in_min = "$&in"
    set od_pos = "$&odp $&odn"
    set ds_pos = "$&ds1 $&ds2 $&ds3 $&ds4 $&vcm_fs $&vpb"
    set mirror_pos = "$&ds3 $&ds4"
  else
    set ip_min = "$&ip"
    set in_max = "$&in"
    set od_neg = "$&odp $&odn"
    set ds_neg = "$&ds1 $&ds2 $&ds3 $&ds4 $&vcm_fs $&vpb"
    set mirror_neg = "$&ds3 $&ds4"
  end
end

* OVER RANGE, POSITIVE PIN AT VDD AND NEGATIVE PIN AT 0 V
let top = $vdd_zero - $vcm_zero
let bottom = -$vcm_zero
alter vdp dc=$&top
alter vdn dc=$&bottom
tran 5n 1u uic
meas tran iptop avg i(vmonp) from=0.8u to=1u
meas tran inbottom avg i(vmonn) from=0.8u to=1u

* FIGURES
compose odset values $od_pos $od_neg
compose dsset values $ds_pos $ds_neg $ds_replica
compose mirrorset values $mirror_pos $mirror_neg
let slope = ($ip_max - $ip_min + $in_max - $in_min)/0.8
let slope_us = slope*1e6
let ictl_zero_p_ua = $ip_zero*1e6
let ictl_zero_n_ua = $in_zero*1e6
let ictl_max_p_ua = $ip_max*1e6
let ictl_min_p_ua = $ip_min*1e6
let ictl_max_n_ua = $in_max*1e6
let ictl_min_n_ua = $in_min*1e6
let aux_overdrive_min_v = vecmin(odset)
let ds_min_v = vecmin(dsset)
let mirror_min_v = vecmin(mirrorset)
let ictl_overrange_top_ua = iptop*1e6
let ictl_overrange_bottom_ua = inbottom*1e6
echo "vcm_v = $vcm_zero"
echo "vring_v = $vring_zero"
echo "ictl_zero_p_ua = $&ictl_zero_p_ua"
echo "ictl_zero_n_ua = $&ictl_zero_n_ua"
echo "ictl_max_p_ua = $&ictl_max_p_ua"
echo "ictl_min_p_ua = $&ictl_min_p_ua"
echo "ictl_max_n_ua = $&ictl_max_n_ua"
echo "ictl_min_n_ua = $&ictl_min_n_ua"
echo "slope_us = $&slope_us"
echo "aux_overdrive_min_v = $&aux_overdrive_min_v"
echo "ds_min_v = $&ds_min_v"
echo "mirror_min_v = $&mirror_min_v"
echo "ictl_overrange_top_ua = $&ictl_overrange_top_ua"
echo "ictl_overrange_bottom_ua = $&ictl_overrange_bottom_ua"
echo "buffer_power_mw = $power_zero"
.endc

.end
