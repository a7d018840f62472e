.subckt loop_node vinp vinn sp sn vcm_cl settle pbias vdd vss

* INPUT RESISTORS
* Five segments a side, the same unit as the DAC's reference resistor.
xrinp1 vinp rp1 vss sky130_fd_pr__res_high_po w=0.69 l=10.8 $ 5.6 kOhm segment, 28 kOhm a side
xrinp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinp5 rp4 sp vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinn1 vinn rn1 vss sky130_fd_pr__res_high_po w=0.69 l=10.8 $ 5.6 kOhm segment, 28 kOhm a side
xrinn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xrinn5 rn4 sn vss sky130_fd_pr__res_high_po w=0.69 l=10.8

* INTEGRATING BRANCHES
xrzp sp zp vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.8 kOhm, zero at a third of the crossing
xrzn sn zn vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.8 kOhm
xczp zp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=13 $ 26 pF, leak pole under 0.3 MHz at fast_hot
xczn zn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=13 $ 26 pF, leak pole under 0.3 MHz at fast_hot

* SETTLE SWITCH
xmsi settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmsip settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmtn zp settle zn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, conducts at 1.62 V and -40 C
xmtp zp settleb zn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ transmission gate, plates near 0.8 V

* COMMON-MODE SOURCES
* Copies of the DAC's reference device (24/8 at 10 uA), so together they
* supply the 11 units' total.
xmcp sp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.4 l=8 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ 5.5 units, 11 uA
xmcn sn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.4 l=8 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ 5.5 units, 11 uA

* COMMON-MODE LEVEL
* A copy of the reference current in xrcm sets the replica's source at
* 0.8 V, and the follower, four times the replica at four times its current,
* repeats it on vcm_cl with an output resistance near 1/gm.
xmpr fgate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 uA
xmfr fgate fgate cmref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica, lvt for headroom at 1.62 V
xrcm cmref vss vss sky130_fd_pr__res_high_po w=0.69 l=356 $ 168 kOhm, 0.8 V at 4.8 uA
xmf vdd fgate vcm_cl vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower
xmps sbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 uA
xmsd sbias sbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink diode
xms vcm_cl sbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA follower sink
xmkv vss vcm_cl vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 pF on vcm_cl

* ESTIMATED WIRE LOADS
cwsp sp vss 10f $ estimated wire load
cwsn sn vss 10f $ estimated wire load
cwv vcm_cl vss 5f $ estimated wire load
cwp pbias vss 5f $ estimated wire load
.ends loop_node
