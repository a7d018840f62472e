* Core with its clock and logic inputs

* KLU as the linear solver: about a quarter faster on the core's
* transients, same figures; no deck that includes this runs .noise.
.option klu

.include ../../spice/heltock_core.spice
.include logic_pin.spice

rclk clk_source clk 50
xcore vinp vinn ibias vcm clk
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10
+ clk_logic vdd 0 heltock_core

* LOGIC INPUTS
xpin_qp0 qp0 vdd_logic 0 logic_pin
xpin_qp1 qp1 vdd_logic 0 logic_pin
xpin_qp2 qp2 vdd_logic 0 logic_pin
xpin_qp3 qp3 vdd_logic 0 logic_pin
xpin_qp4 qp4 vdd_logic 0 logic_pin
xpin_qp5 qp5 vdd_logic 0 logic_pin
xpin_qp6 qp6 vdd_logic 0 logic_pin
xpin_qp7 qp7 vdd_logic 0 logic_pin
xpin_qp8 qp8 vdd_logic 0 logic_pin
xpin_qp9 qp9 vdd_logic 0 logic_pin
xpin_qp10 qp10 vdd_logic 0 logic_pin
xpin_qn0 qn0 vdd_logic 0 logic_pin
xpin_qn1 qn1 vdd_logic 0 logic_pin
xpin_qn2 qn2 vdd_logic 0 logic_pin
xpin_qn3 qn3 vdd_logic 0 logic_pin
xpin_qn4 qn4 vdd_logic 0 logic_pin
xpin_qn5 qn5 vdd_logic 0 logic_pin
xpin_qn6 qn6 vdd_logic 0 logic_pin
xpin_qn7 qn7 vdd_logic 0 logic_pin
xpin_qn8 qn8 vdd_logic 0 logic_pin
xpin_qn9 qn9 vdd_logic 0 logic_pin
xpin_qn10 qn10 vdd_logic 0 logic_pin
xpin_clk clk_logic vdd_logic 0 logic_pin

* The logic has its own supply, so its pins do not count as analog power.
vlogic vdd_logic 0 {vdd}
