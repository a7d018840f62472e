Heltock closed-loop node: impedance, elements, levels and settle switch

* SUPPLIES AND BIAS
vsup_dac vdd_dac 0 {vdd}
vsup_node vdd_node 0 {vdd}
vsup_ref vdd_ref 0 {vdd}
ibias vdd_ref ibias 20u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsupply ibias vring vref vdd_ref 0 ring_supply

* INPUTS ABOUT VCM_CL
.param vd = 0
vsignal_p signal_p vcm_cl {vd/2}
vsignal_n signal_n vcm_cl {-vd/2}
rsource_p signal_p vinp 1k
rsource_n signal_n vinn 1k
vsettle settle 0 0

* NODE AND DAC
* Units 0 to 4 sink from sp and units 5 to 10 from sn, the nearest to half.
xnode vinp vinn sp sn vcm_cl settle pbias vdd_node 0 loop_node
vdac_p sp dac_p 0
vdac_n sn dac_n 0
xdac dac_p dac_n
+ high high high high high low low low low low low
+ low low low low low low low low low low low
+ vref ibias pbias vdd_dac 0 feedback_dac
vhigh high 0 {vdd}
vlow low 0 0

* TEST CURRENTS
idiff sn sp dc 0 ac 1
iside 0 sp dc 0 ac 0
ivcm 0 vcm_cl dc 0 ac 0

.control
set noaskquit

* LEVELS AT ZERO INPUT
op
let value = v(vcm_cl)
set vcm = "$&value"
let value = v(sp)
set level_p = "$&value"
let value = v(sn)
set level_n = "$&value"
let value = (i(vsignal_p) + i(vsignal_n))*1e6
set pin_cm = "$&value"
let value = (i(vdac_p) + i(vdac_n))/11
set unit = "$&value"
let value = (-i(vsup_dac)*v(vdd_dac) - i(vsup_node)*v(vdd_node))*1e6
set power = "$&value"
let value = v(high)
set vhigh_level = "$&value"
let value = -i(vsup_node)*v(vdd_node)*1e6
set node_power = "$&value"

* INPUT RESISTOR
* A 0.1 V input makes the current in R_in large against the DAC's one-unit
* imbalance; both sides are averaged.
alterparam vd = 0.1
reset
op
let value = ((v(vinp) - v(sp))/(-i(vsignal_p)) + (v(sn) - v(vinn))/i(vsignal_n))/2
set rin = "$&value"
alterparam vd = 0
reset

* DIFFERENTIAL IMPEDANCE
ac dec 50 10k 100meg
let zd = v(sp) - v(sn)
let zmag = mag(zd)
let zphase = ph(zd)
meas ac z01 find zmag at=0.1meg
meas ac z1 find zmag at=1meg
meas ac z4 find zmag at=4meg
meas ac z12 find zmag at=12meg
meas ac z50 find zmag at=50meg
meas ac p12 find zphase at=12meg
let value = z01
set z_01 = "$&value"
let value = z1
set z_1 = "$&value"
let value = z4
set z_4 = "$&value"
let value = z12
set z_12 = "$&value"
let value = z50
set z_50 = "$&value"
let value = p12*180/pi
set phase_12 = "$&value"

* INTEGRATING BRANCH
* A current into sp alone: what R_in does not take flows in R_z and C.
alter @idiff[acmag] = 0
alter @iside[acmag] = 1
ac lin 1 1meg 1meg
let branch = 1 - (v(sp) - v(vinp))/$rin
let rz = real((v(sp) - v(xnode.zp))/branch)
let cz = -1/(2*pi*1e6*imag(v(xnode.zp)/branch))
set rz_value = "$&rz"
set cz_value = "$&cz"

* COMMON-MODE DRIVER
alter @iside[acmag] = 0
alter @ivcm[acmag] = 1
ac lin 1 100k 100k
let zcm = mag(v(vcm_cl))
set vcm_z = "$&zcm"
alter @ivcm[acmag] = 0

* SETTLE SWITCH
* With settle high a slow differential current crosses R_z, the switch and
* R_z again; the plates' difference over that current is the switch.
alter vsettle dc = $vhigh_level
alter @idiff[acmag] = 1
alter @iside[acmag] = 0
ac lin 1 10k 10k
let through = (v(sp) - v(xnode.zp))/$rz_value
let ron = real((v(xnode.zp) - v(xnode.zn))/through)
set ron_value = "$&ron"

* FIGURES
let vcm_cl_v = $vcm
let sp_v = $level_p
let sn_v = $level_n
let pin_cm_ua = $pin_cm
let rin_kohm = $rin/1e3
let rz_kohm = $rz_value/1e3
let c_pf = $cz_value*1e12
let leak_mhz = 1/(2*pi*$rin*$cz_value)/1e6
let unit_ua = $unit*1e6
let rin_iu_mv = $rin*$unit*1e3
let z_01_kohm = $z_01/1e3
let z_1_kohm = $z_1/1e3
let z_4_kohm = $z_4/1e3
let z_12_kohm = $z_12/1e3
let z_50_kohm = $z_50/1e3
let phase_12_deg = $phase_12
let settle_ohm = $ron_value
echo "vcm_cl_v = $&vcm_cl_v"
echo "sp_v = $&sp_v"
echo "sn_v = $&sn_v"
echo "pin_cm_ua = $&pin_cm_ua"
echo "vcm_cl_ohm = $vcm_z"
echo "rin_kohm = $&rin_kohm"
echo "rz_kohm = $&rz_kohm"
echo "c_pf = $&c_pf"
echo "leak_mhz = $&leak_mhz"
echo "unit_ua = $&unit_ua"
echo "rin_iu_mv = $&rin_iu_mv"
echo "z_01_kohm = $&z_01_kohm"
echo "z_1_kohm = $&z_1_kohm"
echo "z_4_kohm = $&z_4_kohm"
echo "z_12_kohm = $&z_12_kohm"
echo "z_50_kohm = $&z_50_kohm"
echo "phase_12_deg = $&phase_12_deg"
echo "settle_ohm = $&settle_ohm"
echo "node_power_uw = $node_power"
echo "power_uw = $power"
.endc
.end
