* Closed-loop core with its clock, logic and logic inputs

* KLU as the linear solver; no deck that includes this runs .noise.
.option klu

.include ../../spice/heltock_cl_core.spice
.include logic_pin.spice

rclk clk_source clk 50
xcore vinp vinn ibias vcm_cl clk settle
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ clk_logic vdd 0 heltock_cl_core

* LOGIC INPUTS
xpin_rp0 rp0 vdd_logic 0 logic_pin
xpin_rp1 rp1 vdd_logic 0 logic_pin
xpin_rp2 rp2 vdd_logic 0 logic_pin
xpin_rp3 rp3 vdd_logic 0 logic_pin
xpin_rp4 rp4 vdd_logic 0 logic_pin
xpin_rp5 rp5 vdd_logic 0 logic_pin
xpin_rp6 rp6 vdd_logic 0 logic_pin
xpin_rp7 rp7 vdd_logic 0 logic_pin
xpin_rp8 rp8 vdd_logic 0 logic_pin
xpin_rp9 rp9 vdd_logic 0 logic_pin
xpin_rp10 rp10 vdd_logic 0 logic_pin
xpin_rn0 rn0 vdd_logic 0 logic_pin
xpin_rn1 rn1 vdd_logic 0 logic_pin
xpin_rn2 rn2 vdd_logic 0 logic_pin
xpin_rn3 rn3 vdd_logic 0 logic_pin
xpin_rn4 rn4 vdd_logic 0 logic_pin
xpin_rn5 rn5 vdd_logic 0 logic_pin
xpin_rn6 rn6 vdd_logic 0 logic_pin
xpin_rn7 rn7 vdd_logic 0 logic_pin
xpin_rn8 rn8 vdd_logic 0 logic_pin
xpin_rn9 rn9 vdd_logic 0 logic_pin
xpin_rn10 rn10 vdd_logic 0 logic_pin
xpin_clk_logic clk_logic vdd_logic 0 logic_pin

* The logic has its own supply, so its pins do not count as analog power.
vlogic vdd_logic 0 {vdd}

* SETTLE DRIVER
* The logic is not co-simulated here: d_cosim stopped these runs with a time
* reversal in its Icarus shim, so the logic's settle output stage is held low.
xsettle_n1 settle_b 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsettle_p1 settle_b 0 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsettle_n2 settle settle_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsettle_p2 settle settle_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_settle settle 0 10f
