Heltock model: ring tuning, supply sensitivity and tap timing on the whole core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/common/harness.spice

* SUPPLY RIPPLE
* 50 mV at 5 MHz at zero input, two and a half periods, so that the model
* takes the rings' supply sensitivity at the ripple row's frequency. The
* rings' rail is recorded beside it. heltock.characterise finds the ripple
* in the recorded source.
bsupply vdd_source 0 v = {vdd} + 0.05 * sin(2 * 3.14159265 * 5e6 * (time - 641e-9))
+ * u(time - 641e-9) * u(1141e-9 - time)
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUT LEVELS
* Seven differential levels from -0.4 to +0.4 V, with zero input held over
* the supply ripple. heltock.characterise finds the levels and their
* windows in the recorded sources, so only the settling time is shared
* with it.
vsignal_p signal_p vcm pwl(0 -0.2 160n -0.2 161n -0.133333 320n -0.133333
+ 321n -0.0666667 480n -0.0666667 481n 0 1140n 0 1141n 0.0666667 1300n 0.0666667
+ 1301n 0.133333 1460n 0.133333 1461n 0.2)
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm pwl(0 0.2 160n 0.2 161n 0.133333 320n 0.133333
+ 321n 0.0666667 480n 0.0666667 481n 0 1140n 0 1141n -0.0666667 1300n -0.0666667
+ 1301n -0.133333 1460n -0.133333 1461n -0.2)
rsource_n signal_n vinn 1k

* START-UP KICK
.ic v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save signal_p signal_n vdd_source vdd xcore.vring xcore.ctrlp xcore.ctrln
+ xcore.tp0 xcore.tpb0 xcore.tp1 xcore.tpb1 xcore.tp2 xcore.tpb2 xcore.tp3 xcore.tpb3
+ xcore.tp4 xcore.tpb4 xcore.tp5 xcore.tpb5 xcore.tp6 xcore.tpb6 xcore.tp7 xcore.tpb7
+ xcore.tp8 xcore.tpb8 xcore.tp9 xcore.tpb9 xcore.tp10 xcore.tpb10 xcore.tn0 xcore.tnb0
+ xcore.tn1 xcore.tnb1 xcore.tn2 xcore.tnb2 xcore.tn3 xcore.tnb3 xcore.tn4 xcore.tnb4
+ xcore.tn5 xcore.tnb5 xcore.tn6 xcore.tnb6 xcore.tn7 xcore.tnb7 xcore.tn8 xcore.tnb8
+ xcore.tn9 xcore.tnb9 xcore.tn10 xcore.tnb10
+ xcore.ck0 xcore.ck1 xcore.ck2 xcore.ck3 xcore.ck4 xcore.ck5 xcore.ck6 xcore.ck7
+ xcore.ck8 xcore.ck9 xcore.ck10 xcore.ck11 xcore.ck12 xcore.ck13 xcore.ck14 xcore.ck15
+ xcore.ck16 xcore.ck17 xcore.ck18 xcore.ck19 xcore.ck20 xcore.ck21
tran 100p 1620n

* WAVES
let input = v(signal_p) - v(signal_n)
let source = v(vdd_source)
let rail = v(xcore.vring)
let ctrlp = v(xcore.ctrlp)
let ctrln = v(xcore.ctrln)
foreach node tp0 tpb0 tp1 tpb1 tp2 tpb2 tp3 tpb3 tp4 tpb4 tp5 tpb5 tp6 tpb6 tp7 tpb7
+ tp8 tpb8 tp9 tpb9 tp10 tpb10 tn0 tnb0 tn1 tnb1 tn2 tnb2 tn3 tnb3 tn4 tnb4 tn5 tnb5
+ tn6 tnb6 tn7 tnb7 tn8 tnb8 tn9 tnb9 tn10 tnb10 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21
  let $node = v(xcore.$node)
end
wrdata sweep.txt input source rail ctrlp ctrln tp0 tpb0 tp1 tpb1 tp2 tpb2 tp3 tpb3 tp4 tpb4
+ tp5 tpb5 tp6 tpb6 tp7 tpb7 tp8 tpb8 tp9 tpb9 tp10 tpb10 tn0 tnb0 tn1 tnb1 tn2 tnb2
+ tn3 tnb3 tn4 tnb4 tn5 tnb5 tn6 tnb6 tn7 tnb7 tn8 tnb8 tn9 tnb9 tn10 tnb10 ck0 ck1 ck2
+ ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21
.endc
.end
