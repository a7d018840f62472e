.subckt input_buffer vinp vinn ibias vcm ctrlp ctrln vring vdd vss

* BIAS AND TURNAROUND
* pbias starts at vdd after a fast supply ramp and only xmnt pulls it down, so
* everything on pbias is short (l = 1) to keep its gate charge small.
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for copy accuracy
xmnt pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low overdrive diode

* COMMON MODE REPLICA
* vcm is the gate voltage at which a quarter-scale copy of one side carries
* half its Ics in the resistor path, so R1 carries Ics/2 at zero input at every corner.
xmcsr rs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ quarter of Ics
xmfr vcm vcm rs rs sky130_fd_pr__pfet_01v8_lvt w=100 l=1.2 ad=29 as=29 pd=200.6 ps=200.6 $ quarter follower
xr1r rs dr vss sky130_fd_pr__res_high_po w=0.69 l=47.4 $ four times r1
xmdr dr dr er vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter diode
xrdr er vss vss sky130_fd_pr__res_high_po w=0.69 l=12.2 $ four times rd
xmsr vcm ibias vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=4 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ follower share, 7.8 uA

* POSITIVE SIDE
xmcsp sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Ics 3x, matched pair
xmfp vss vinp sp sp sky130_fd_pr__pfet_01v8_lvt w=400 l=1.2 ad=116 as=116 pd=800.6 ps=800.6 $ offset, headroom
xr1p sp dp vss sky130_fd_pr__res_high_po w=5.73 l=100 $ transfer slope
xmdp dp dp ep vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short, little channel charge
xrdp ep vss vss sky130_fd_pr__res_high_po w=5.73 l=25.85 $ mirror degeneration
* The mirror gain (xmop width over xmdp, xrop length) sets the ring current;
* the control diode count follows it, so each auxiliary carries 7.2/16 of the
* R1 current.
xmop ctrlp dp fp vss sky130_fd_pr__nfet_01v8 w=172.8 l=2 ad=50.112 as=50.112 pd=346.18 ps=346.18 $ gain 7.2, ring range on vring
xrop fp vss vss sky130_fd_pr__res_high_po w=5.73 l=3.59 $ rd over 7.2
* The control node floats until the diode conducts, so the mirror output's
* channel charge at turn-on would lift it above vdd without this capacitor.
xmkp vss ctrlp vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.4 pF, ctrl below vdd at start-up
xmcp1 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit, 16 a side, wide for mirror headroom on vring
xmcp2 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp3 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp4 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp5 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp6 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp7 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp8 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp9 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp10 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp11 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp12 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp13 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp14 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp15 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcp16 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit

* NEGATIVE SIDE
xmcsn sn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Ics 3x, matched pair
xmfn vss vinn sn sn sky130_fd_pr__pfet_01v8_lvt w=400 l=1.2 ad=116 as=116 pd=800.6 ps=800.6 $ offset, headroom
xr1n sn dn vss sky130_fd_pr__res_high_po w=5.73 l=100 $ transfer slope
xmdn dn dn en vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short, little channel charge
xrdn en vss vss sky130_fd_pr__res_high_po w=5.73 l=25.85 $ mirror degeneration
xmon ctrln dn fn vss sky130_fd_pr__nfet_01v8 w=172.8 l=2 ad=50.112 as=50.112 pd=346.18 ps=346.18 $ gain 7.2, ring range on vring
xron fn vss vss sky130_fd_pr__res_high_po w=5.73 l=3.59 $ rd over 7.2
xmkn vss ctrln vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.4 pF, ctrl below vdd at start-up
xmcn1 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit, 16 a side, wide for mirror headroom on vring
xmcn2 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn3 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn4 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn5 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn6 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn7 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn8 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn9 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn10 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn11 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn12 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn13 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn14 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn15 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit
xmcn16 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit

* ESTIMATED WIRE LOADS
cwp ctrlp vss 5f $ estimated wire load
cwn ctrln vss 5f $ estimated wire load
cwb pbias vss 3f $ estimated wire load
cwv vcm vss 3f $ estimated wire load
.ends input_buffer
