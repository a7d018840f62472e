.subckt input_buffer vinp vinn ibias vcm ctrlp ctrln vdd vss

* BIAS AND TURNAROUND
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for copy accuracy
xmnt pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ low overdrive diode

* COMMON MODE REPLICA
* vcm is the gate voltage at which a quarter-scale copy of one side carries
* half its Ics in the resistor path, so Ictl is Ics/2 at zero input at every corner.
xmcsr rs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=5 ad=10.88 as=10.88 pd=75.58 ps=75.58 $ quarter of Ics
xmfr vcm vcm rs rs sky130_fd_pr__pfet_01v8_lvt w=100 l=1.2 ad=29 as=29 pd=200.6 ps=200.6 $ quarter follower
xr1r rs dr vss sky130_fd_pr__res_high_po w=0.69 l=27 $ four times r1
xmdr dr dr er vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ quarter diode
xrdr er vss vss sky130_fd_pr__res_high_po w=0.69 l=24.4 $ four times rd
xmsr vcm ibias vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=4 ad=0.45 as=0.45 pd=3.7 ps=3.7 $ follower share, 7.8 uA

* POSITIVE SIDE
xmcsp sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=5 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ Ics 3x, matched pair
xmfp vss vinp sp sp sky130_fd_pr__pfet_01v8_lvt w=400 l=1.2 ad=116 as=116 pd=800.6 ps=800.6 $ offset, headroom
xr1p sp dp vss sky130_fd_pr__res_high_po w=5.73 l=57.1 $ transfer slope
xmdp dp dp ep vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to mirror
xrdp ep vss vss sky130_fd_pr__res_high_po w=5.73 l=51.7 $ mirror degeneration
xmop ctrlp dp fp vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of diode
xrop fp vss vss sky130_fd_pr__res_high_po w=5.73 l=51.7 $ matches rdp
xmcp ctrlp ctrlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of ring auxiliary

* NEGATIVE SIDE
xmcsn sn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=5 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ Ics 3x, matched pair
xmfn vss vinn sn sn sky130_fd_pr__pfet_01v8_lvt w=400 l=1.2 ad=116 as=116 pd=800.6 ps=800.6 $ offset, headroom
xr1n sn dn vss sky130_fd_pr__res_high_po w=5.73 l=57.1 $ transfer slope
xmdn dn dn en vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to mirror
xrdn en vss vss sky130_fd_pr__res_high_po w=5.73 l=51.7 $ mirror degeneration
xmon ctrln dn fn vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of diode
xron fn vss vss sky130_fd_pr__res_high_po w=5.73 l=51.7 $ matches rdn
xmcn ctrln ctrln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of ring auxiliary

* ESTIMATED WIRE LOADS
cwp ctrlp vss 5f $ estimated wire load
cwn ctrln vss 5f $ estimated wire load
cwb pbias vss 3f $ estimated wire load
cwv vcm vss 3f $ estimated wire load
.ends input_buffer
