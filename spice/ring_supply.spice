.subckt ring_supply ibias vring vref vdd vss

* REFERENCE CORE
* Equal currents from xma and xmb reach the one-unit and the eight-unit PNP
* branches; the amplifier holds ea and eb equal, so each branch carries
* delta VBE over xr1 plus VBE over its xr2. xmo copies twice that current
* into xr3.
xma ea pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched sources, 100 um2
xmb eb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched sources, 100 um2
xmo vref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the branch current, a lower vref impedance
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit
xr2a ea vss vss sky130_fd_pr__res_high_po w=0.69 l=552 $ 264 kOhm, VBE current
xr1 eb qb vss sky130_fd_pr__res_high_po w=0.69 l=52.3 $ 25 kOhm, delta VBE current
* Eight separate units: m= on a kit device draws one mismatch for all.
xqb0 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units
xqb1 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2b eb vss vss sky130_fd_pr__res_high_po w=0.69 l=552 $ matched to xr2a, ten times xr1 for a flat sum
xr3a vref vss vss sky130_fd_pr__res_high_po w=0.69 l=433 $ 207 kOhm, the width of xr1 and xr2 so the ratio holds
xr3b vref vss vss sky130_fd_pr__res_high_po w=0.69 l=433 $ with xr3a 104 kOhm, 1.0 V

* REFERENCE AMPLIFIER
xmrt rtail ibias rt vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA, a fast reference loop
xmrs rt ksb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail off until the core runs
xmrk rtail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA always, keeps the mirror biased
xmr1 rload eb rtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 for offset, lvt for headroom at VBE
xmr2 pg ea rtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 for offset, lvt for headroom at VBE
xml1 rload rload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the sources' density at 20 uA
xml2 pg rload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the sources' density at 20 uA

* REFERENCE START-UP
* xmdc, a source copy, drives det against a 3.3 uA sink, three quarters of
* the core's current at its lowest corner and above the current at which
* the PNPs stop conducting and both branches balance as plain resistors.
* Until the copy carries more, ks is high: xmss sinks about 30 uA from pg
* and the amplifier's tail is off.
* The copy reads pg at once, so the pull stops in time. The tail comes on
* about 60 ns later, once the emitter nodes have caught up, so the
* amplifier takes over near balance rather than pulling pg on from their
* lag behind the amplifier's large input gates.
xmdc det pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a source copy
xmds det ibias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 3.3 uA threshold
xmip ks det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmin ks det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmkp ksb ks vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, tail on about 60 ns later
xmkc vss ksb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF, the delay
xmkn ksb ks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmss pg ks sk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch
xmsl sk ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA limit

* DIVIDER
* The tap reaches the amplifier's gate through xrs, so a bench can break the
* loop for AC with a source across it.
xrtop vring fb vss sky130_fd_pr__res_high_po w=0.69 l=50.3 $ 24 kOhm, vring 1.48 times vref
xrbot fb vss vss sky130_fd_pr__res_high_po w=0.69 l=104.5 $ 50 kOhm, 20 uA
xrs fb fbg vss sky130_fd_pr__res_high_po w=0.69 l=10 $ probe point

* ERROR AMPLIFIER
xmat atail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA copy of the bias
xmap aload fbg atail vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, 20 uS
xman drive vref atail vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmal1 aload aload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmal2 drive aload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* LEAD-LAG
* The lag capacitor returns to dref, a diode copy of the drive transistor
* that follows vdd, so it keeps the rejection of a capacitor to vdd but
* starts charged near the drive's working level and needs no slewing at
* start-up.
xrz drive zn vss sky130_fd_pr__res_high_po w=0.69 l=37 $ 17.5 kOhm, gain 0.35 above the zero
xcz dref zn dref dref sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 $ 5 pF, zero near 2 MHz
xmzr dref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA copy of the bias
xmzd dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmdrv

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
* Until the reference has started, ks holds the pass gate down with about
* 800 uA, so vring rises with vdd and the rings can start while
* the reference settles; the amplifier then takes vring to its level.
xmsp pgate ks vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 800 uA, 8 mA of pass current

* DECOUPLING
xmdec vss vring vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=58 $ 92 pF at 1.44 V, read from the impedance

* ESTIMATED WIRE LOADS
cwr vref vss 5f $ estimated wire load
cwg pgate vss 20f $ estimated wire load
.ends ring_supply
