.subckt sampler inp inn clk q qb vdd vss

* STRONGARM LATCH
* The taps cross low (0.3 to 0.75 V), where an NMOS pair is off at the cold
* corners, so the input pair is PMOS and the latch evaluates while clk is low.
* The side with the lower input draws more current and pulls its node high,
* so outn rising means inp above inn.
xtail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ headroom at 0.8 V common mode
xinp dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 ns at 0.8 V, tap load near the old pair
xinn dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 ns at 0.8 V, tap load near the old pair
xplp outp outn dp vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ standard pfet too slow at ss, -40 C
xpln outn outp dn vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ standard pfet too slow at ss, -40 C
xnlp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regenerates from a lower common mode
xnln outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regenerates from a lower common mode

* KICK COMPENSATION
* The tail node falls to about vin + |Vth| in reset and jumps to vdd at each
* evaluation, which kicks both taps through the input pair by tens of mV and
* pulls the rings toward fractions of the clock. Each input also drives a
* dummy whose channel is taken away as the input pair's forms, since its
* source and drain follow clk.
xkp clk inp clk vdd sky130_fd_pr__pfet_01v8_lvt w=0.56 l=0.35 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ two thirds of the input pair
xkn clk inn clk vdd sky130_fd_pr__pfet_01v8_lvt w=0.56 l=0.35 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ two thirds of the input pair

* RESET
xrop outp clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half period to reset
xron outn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half period to reset
xrdp dp clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears memory
xrdn dn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears memory

* OUTPUT INVERTERS
* Both latch nodes rest low, so one inverter a side keeps the NAND inputs
* high through reset. Two would drive q and qb high in every reset. Each node
* sees the same gate at every decision, which keeps the last decision off it.
xsetn setb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light latch load
xsetp setb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips early, above latch common mode
xrstn rstb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light latch load
xrstp rstb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips early, above latch common mode

* SR LATCH
xsq1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives q wire
xsq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives q wire
xsq3 q setb sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsq4 sq qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsb1 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives qb wire
xsb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives qb wire
xsb3 qb rstb sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsb4 sb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* ESTIMATED WIRE LOADS
cwoutp outp vss 1f $ estimated wire load
cwoutn outn vss 1f $ estimated wire load
cwq q vss 0.5f $ estimated wire load, latch cross wire
cwqb qb vss 0.5f $ estimated wire load, latch cross wire

.ends
