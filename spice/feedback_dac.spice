.subckt feedback_dac_unit sp sn rp rn vbn vcasc vdd vss

* TRUE AND COMPLEMENT
* Each input reaches the gates through a pass gate that matches its
* inverter's delay, so both polarities arrive together.
xmrpp ap rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmrpn ap rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmrnp an rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmrnn an rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmrpt rpd vdd rp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay match
xmrpb rpd vss rp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay match
xmrnt rnd vdd rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay match
xmrnb rnd vss rn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay match

* STEERING GATES
* Long pull-downs slow each falling gate so that the two switches overlap.
xmxn1 xor rpd xa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmxn2 xa rnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmxn3 xor ap xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmxn4 xb an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmxp1 xor rpd xc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmxp2 xor rnd xc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmxp3 xc ap vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmxp4 xc an vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmyn1 xnor rpd ya vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmyn2 ya an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmyn3 xnor ap yb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmyn4 yb rnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xmyp1 xnor rpd yc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmyp2 xnor an yc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmyp3 yc ap vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xmyp4 yc rnd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise

* CURRENT CELL
xmsp sp xor tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, least injected charge
xmsn sn xnor tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xmc tail vcasc source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, 0.1 V overdrive
xmu source vbn stack vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ two in series, 300 um2 at 0.3 V overdrive
xmu2 stack vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ lower half, l=25 does not bin
.ends feedback_dac_unit

.subckt feedback_dac sp sn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ vref ibias pbias vdd vss

* REFERENCE AMPLIFIER
* The amplifier holds vref across xrref through xmref, whose gate pbias also
* sets the unit bias here and the common-mode sources of loop_node.
xmat atail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA copy of the bias
xmap aload iref atail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, vref sees gates only
xman pbias vref atail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
xmal1 aload aload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmal2 pbias aload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmcc vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 $ about 2 pF to vdd, dominant pole
xmref iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 10 uA, W/L 3 for headroom at 1.62 V

* REFERENCE RESISTOR
* Eighteen segments of the unit that makes R_in (five a side in loop_node),
* so R_in times I_u is a ratio of equal kit resistors times vref at every corner.
xrref1 iref rr1 vss sky130_fd_pr__res_high_po w=0.69 l=10.8 $ 5.6 kOhm segment, 101 kOhm in all
xrref2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref3 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref4 rr3 rr4 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref5 rr4 rr5 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref6 rr5 rr6 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref7 rr6 rr7 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref8 rr7 rr8 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref9 rr8 rr9 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref10 rr9 rr10 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref11 rr10 rr11 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref12 rr11 rr12 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref13 rr12 rr13 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref14 rr13 rr14 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref15 rr14 rr15 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref16 rr15 rr16 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref17 rr16 rr17 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrref18 rr17 vss vss sky130_fd_pr__res_high_po w=0.69 l=10.8

* UNIT BIAS
* The cascode bias diode is narrow and long, so the units' current sources
* keep about 0.39 V of drain voltage (0.34 V at slow_cold).
xmpu vbn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=8 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2 uA, a fifth of xmref
xmcr vbn vcasc nd vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
xmur nd vbn ndstack vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ unit replica
xmur2 ndstack vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ unit replica
xmpc vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=8 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2 uA
xmcb vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias diode
xmkb vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF, holds vbn against switching
xmkc vss vcasc vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.5 pF, holds vcasc

* UNITS
xunit0 sp sn rp0 rn0 vbn vcasc vdd vss feedback_dac_unit
xunit1 sp sn rp1 rn1 vbn vcasc vdd vss feedback_dac_unit
xunit2 sp sn rp2 rn2 vbn vcasc vdd vss feedback_dac_unit
xunit3 sp sn rp3 rn3 vbn vcasc vdd vss feedback_dac_unit
xunit4 sp sn rp4 rn4 vbn vcasc vdd vss feedback_dac_unit
xunit5 sp sn rp5 rn5 vbn vcasc vdd vss feedback_dac_unit
xunit6 sp sn rp6 rn6 vbn vcasc vdd vss feedback_dac_unit
xunit7 sp sn rp7 rn7 vbn vcasc vdd vss feedback_dac_unit
xunit8 sp sn rp8 rn8 vbn vcasc vdd vss feedback_dac_unit
xunit9 sp sn rp9 rn9 vbn vcasc vdd vss feedback_dac_unit
xunit10 sp sn rp10 rn10 vbn vcasc vdd vss feedback_dac_unit

* ESTIMATED WIRE LOADS
cwsp sp vss 10f $ estimated wire load
cwsn sn vss 10f $ estimated wire load
cwb vbn vss 5f $ estimated wire load
cwc vcasc vss 5f $ estimated wire load
cwp pbias vss 5f $ estimated wire load
.ends feedback_dac
