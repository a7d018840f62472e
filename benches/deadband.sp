Heltock small-input sweep for ring locking
.include common/harness.spice

* SUPPLY, BIAS AND CLOCK
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
ibias vdd ibias 20u
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* INPUT STEPS
* -20, -10, -5, -2, 0, 2, 5, 10 and 20 mV differential, 150 ns each after the
* first 200 ns. heltock.deadband holds the matching windows.
vsignal_p signal_p vcm pwl(0 -0.01 200n -0.01 201n -0.005 350n -0.005 351n -0.0025 500n
+ -0.0025 501n -0.001 650n -0.001 651n 0 800n 0 801n 0.001 950n 0.001 951n 0.0025
+ 1100n 0.0025 1101n 0.005 1250n 0.005 1251n 0.01 1400n 0.01)
rsource_p signal_p vinp 1k
vsignal_n signal_n vcm pwl(0 0.01 200n 0.01 201n 0.005 350n 0.005 351n 0.0025 500n
+ 0.0025 501n 0.001 650n 0.001 651n 0 800n 0 801n -0.001 950n -0.001 951n -0.0025
+ 1100n -0.0025 1101n -0.005 1250n -0.005 1251n -0.01 1400n -0.01)
rsource_n signal_n vinn 1k

* START-UP KICK
* Start-up has a bench of its own; here both rings leave the balanced
* operating point at once.
.ic v(xcore.tp0)={vdd} v(xcore.tpb0)=0 v(xcore.tn0)={vdd} v(xcore.tnb0)=0

.control
set wr_singlescale
set wr_vecnames
save xcore.tp0 xcore.tpb0 xcore.tn0 xcore.tnb0
tran 100p 1400n
let tap_p = v(xcore.tp0) - v(xcore.tpb0)
let tap_n = v(xcore.tn0) - v(xcore.tnb0)
wrdata deadband.txt tap_p tap_n
.endc
.end
