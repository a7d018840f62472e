Ring pair alone on its extracted layout, fixed control current

* SUPPLY
* The rings' rail at the ring supply's nominal level; the samplers stay on vdd.
.param rail = 1.44
vsupply vdd 0 {vdd}
vrail vring 0 {rail}

* CONTROL
* Each control line comes from a diode of 16 auxiliary units, as in the
* buffer, fed 195 uA, which is Ictl at zero input (185 to 197 uA over the
* corners).
xdiode_p1 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p2 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p3 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p4 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p5 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p6 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p7 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p8 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p9 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p10 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p11 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p12 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p13 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p14 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p15 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_p16 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
ictl_p ctrlp 0 195u
xdiode_n1 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n2 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n3 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n4 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n5 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n6 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n7 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n8 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n9 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n10 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n11 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n12 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n13 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n14 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n15 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xdiode_n16 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
ictl_n ctrln 0 195u

* RING PAIR
xdut ctrlp ctrln
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tpb7 tpb8 tpb9 tpb10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tnb7 tnb8 tnb9 tnb10
+ vring 0 ring_pair

* SAMPLER INPUTS
* One gate of the sampler's input device on every tap, its channel on vdd.
xload_tp0 vdd tp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp1 vdd tp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp2 vdd tp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp3 vdd tp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp4 vdd tp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp5 vdd tp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp6 vdd tp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp7 vdd tp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp8 vdd tp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp9 vdd tp9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tp10 vdd tp10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb0 vdd tpb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb1 vdd tpb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb2 vdd tpb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb3 vdd tpb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb4 vdd tpb4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb5 vdd tpb5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb6 vdd tpb6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb7 vdd tpb7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb8 vdd tpb8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb9 vdd tpb9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tpb10 vdd tpb10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn0 vdd tn0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn1 vdd tn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn2 vdd tn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn3 vdd tn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn4 vdd tn4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn5 vdd tn5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn6 vdd tn6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn7 vdd tn7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn8 vdd tn8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn9 vdd tn9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tn10 vdd tn10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb0 vdd tnb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb1 vdd tnb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb2 vdd tnb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb3 vdd tnb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb4 vdd tnb4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb5 vdd tnb5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb6 vdd tnb6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb7 vdd tnb7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb8 vdd tnb8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb9 vdd tnb9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tnb10 vdd tnb10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* START-UP KICK
* Both rings leave the balanced operating point at once, as in the ring bench.
.ic v(tp0)={vdd} v(tpb0)=0 v(tn0)={vdd} v(tnb0)=0

.control
save tp0 tpb0 tn0 tnb0
tran 100p 400n
let tap_p = v(tp0) - v(tpb0)
let tap_n = v(tn0) - v(tnb0)
* five periods after 100 ns of settling, from interpolated tap-0 crossings
meas tran p_first when tap_p=0 rise=1 td=100n
meas tran p_last when tap_p=0 rise=6 td=100n
meas tran n_first when tap_n=0 rise=1 td=100n
meas tran n_last when tap_n=0 rise=6 td=100n
let fp_mhz = 5 / (p_last - p_first) / 1e6
let fn_mhz = 5 / (n_last - n_first) / 1e6
print fp_mhz fn_mhz
.endc
.end
