.subckt ring_supply ibias vring vdd vss

* BANDGAP CORE
* Equal PTAT currents into one PNP and into eight through r1; the amplifier
* holds the two taps equal, and the tap above the eight sits at the bandgap.
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit
xqb vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 $ eight units, ln 8 of delta VBE
xr1 rb eb vss sky130_fd_pr__res_high_po w=0.69 l=22.7 $ delta VBE over 5 uA
xrta ta ea vss sky130_fd_pr__res_high_po w=0.69 l=228 $ PTAT gain, bandgap at the tap
xrtb vref rb vss sky130_fd_pr__res_high_po w=0.69 l=228 $ matched to xrta
xmsa sa pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, 64 um2 for current matching
xmsb sb pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmsa
xmka ta pcas sa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xmkb vref pcas sb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* CASCODE BIAS
* A narrow diode carrying the same 5 uA sits one saturation voltage below the
* sources' gate, and tracks vdd with them.
xmcs pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA copy of the bias
xmcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a tenth of xmsa
xmcc vdd pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF, gate follows vdd

* REFERENCE AMPLIFIER
xmrt rtail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA copy of the bias
xmrp rload vref rtail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, 32 um2 because its offset reaches vref 11 times
xmrn pref ta rtail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmrp
xmrl1 rload rload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, 32 um2; l=8 needs 1.17 V at ss, -40 C
xmrl2 pref rload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmrl1
xmrc vdd pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ 1.7 pF, dominant pole, gate follows vdd

* REFERENCE START-UP
* sdet stays low while the core carries no current, and the weak xmrs then
* feeds the inverting tap; once the core runs, its copy lifts sdet to vdd.
xmrd sdet pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the core current
xmrk sdet ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.3 uA
xmrs ta sdet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick
* The reference amplifier's 5 uA tail alone needs about 250 ns to pull the
* sources' gate down against its capacitance, so xmrq pulls it while sdet is
* low.
xmip sdetb sdet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmin sdetb sdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmrq pref sdetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA

* REFERENCE FILTER
* The error amplifier's tail kicks its reference input through the gate
* capacitance after a step on vring, so the core sits behind a short RC. The
* other tap carries an equal RC, because a load on vref alone would turn the
* core's feedback positive above the filter's corner. A longer RC passes the
* reference's own slow recovery on to vring.
xrf vref vfilt vss sky130_fd_pr__res_high_po w=0.69 l=21 $ 10 kOhm
xcf vss vfilt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ 1.7 pF, 17 ns
xrfa ta tfilt vss sky130_fd_pr__res_high_po w=0.69 l=21 $ matched to xrf
xcfa vss tfilt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ matched to xcf

* DIVIDER
* The tap reaches the amplifier's gate through xrs, so a bench can break the
* loop for AC with a source across it.
xrtop vring fb vss sky130_fd_pr__res_high_po w=0.69 l=20.4 $ 9.7 kOhm, vring 1.16 times vref
xrbot fb vss vss sky130_fd_pr__res_high_po w=0.69 l=126 $ 60 kOhm, 20 uA
xrs fb fbg vss sky130_fd_pr__res_high_po w=0.69 l=10 $ probe point

* ERROR AMPLIFIER
xmat atail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA copy of the bias
xmap aload fbg atail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, short for gm with little gate charge
xman drive vfilt atail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmap
xmal1 aload aload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, 32 um2 for offset
xmal2 drive aload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmal1

* LEAD-LAG
xrz drive zn vss sky130_fd_pr__res_high_po w=0.69 l=37 $ 17.5 kOhm, gain 0.35 above the zero
xcz vdd zn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 $ 5 pF, zero near 2 MHz

* PASS GATE DRIVE
* The pass device mirrors a diode at its gate, so the gate is a low impedance
* referenced to vdd; the amplifier's output sets the diode current through
* two current mirrors, and xmlim bounds it.
xmlb plim ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA copy of the bias
xmld plim plim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limit reference
xmlim dsrc plim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 uA, about 5 mA of pass current
xmdrv nd drive dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at full load, strong inversion for a low gm
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xmns pgate nd vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ times 16
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ a tenth of the pass device, gate pole near 40 MHz

* PASS DEVICE
xmpass vring pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=60 $ 1200/0.5, saturated at 1.62 V

* START-UP
* Below about 80% of its target vring leaves the stacked pull-up on and the
* long pull-down off, so sun turns xmsp on; at the target both pull-ups see
* less than a threshold and nothing flows.
xmup1 sup vring vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up
xmup2 sun vring sup vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked against leakage
xmdn sun vring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xmsp pgate sun vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 100 uA, 1 mA of pass current

* DECOUPLING
xmdec vss vring vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=58 $ 92 pF at 1.44 V, read from the impedance

* ESTIMATED WIRE LOADS
cwr vref vss 5f $ estimated wire load
cwg pgate vss 20f $ estimated wire load
.ends ring_supply
