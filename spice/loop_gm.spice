.subckt loop_gm sp sn ibias ctrlp ctrln vring vdd vss

* BIAS
* The open-loop buffer is absent in this mode, so the bench current's diode sits
* here; ring_supply hangs its current sources on the same gate.
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 20 uA, as in the buffer
xmnt pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA turnaround
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turnaround diode
xmpc ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the cascode diode
xmnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves about 0.24 V on the centre mirror at slow_cold

* CENTRE CURRENT
xmsp mp ibias vss vss sky130_fd_pr__nfet_01v8 w=2.05 l=4 ad=0.5945 as=0.5945 pd=4.68 ps=4.68 m=16 $ 2.05 sets f0 between fs/2 and 3fs/8 at every corner
xmcp ctrlp ncas mp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ wide cascode, low saturation voltage
xmsn mn ibias vss vss sky130_fd_pr__nfet_01v8 w=2.05 l=4 ad=0.5945 as=0.5945 pd=4.68 ps=4.68 m=16 $ as xmsp
xmcn ctrln ncas mn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ as xmcp

* INPUT STAGE
* A single pair cannot reach its limit within 40 mV of v1, so this degenerated
* stage gains about five ahead of the limiting pair.
xm1p gn sp s1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, source clear of its sink at 0.8 V and slow_cold
xm1n gp sn s1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, source clear of its sink at 0.8 V and slow_cold
xm1sp s1p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 40 uA, low load resistance for a fast stage
xm1sn s1n ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 40 uA, low load resistance for a fast stage
xrs s1p s1n vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ 2.8 kOhm degeneration, Kv
* The loads return to vring, so the limiting pair's gates do not follow vdd.
xrlp vring gn vss sky130_fd_pr__res_high_po w=0.69 l=42.3 $ 20 kOhm, limiting pair's gates 0.8 V below vring
xrln vring gp vss sky130_fd_pr__res_high_po w=0.69 l=42.3 $ 20 kOhm, limiting pair's gates 0.8 V below vring

* LIMITING PAIR
* Its tail bounds the ring difference. v1 > 0 lowers gn and raises gp, so ctrlp
* sinks more and ring_p speeds up.
xm2p ctrlp gp t2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ near weak inversion for a steep limit, short for little gate load
xm2n ctrln gn t2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ near weak inversion for a steep limit, short for little gate load
xm2t t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 60 uA, about 10 MHz of ring difference

* CONTROL DIODES AND HOLDING CAPACITORS
* The capacitors return to vring, so a rail step reaches the auxiliary gates
* together with their sources.
xmkp vring ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.14 pF, small to keep the control pole near 100 MHz
xmcp1 ctrlp ctrlp vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit, 16 a side as in the buffer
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
xmkn vring ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.14 pF, small to keep the control pole near 100 MHz
xmcn1 ctrln ctrln vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ auxiliary unit, 16 a side as in the buffer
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
cwgp gp vss 2f $ estimated wire load
cwgn gn vss 2f $ estimated wire load
cwb ncas vss 3f $ estimated wire load
.ends loop_gm
