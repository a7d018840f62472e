Heltock closed-loop DAC and common-mode sources: current noise at 1 MHz

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 20u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsupply ibias vring vref vdd 0 ring_supply

* SUMMING NODES
* Both nodes are held at their level; the DAC's and the node's currents reach
* them through their own ammeters, and a transresistance of 1 Ohm turns each
* differential current into the output voltage.
.param sum_level = 0.78
vhold_p sp 0 dc {sum_level} ac 1
vhold_n sn 0 {sum_level}
vdac_p sp dac_p 0
vdac_n sn dac_n 0
vnode_p sp node_p 0
vnode_n sn node_n 0
hdac_p dac_out dac_mid vdac_p 1
hdac_n dac_mid 0 vdac_n -1
hnode_p node_out node_mid vnode_p 1
hnode_n node_mid 0 vnode_n -1

* NODE AND DAC
* Units 0 to 4 sink from sp and units 5 to 10 from sn.
vdrive_cm pin_cm vcm_cl 0
rsource_p pin_cm vinp 1k
rsource_n pin_cm vinn 1k
xnode vinp vinn node_p node_n vcm_cl 0 pbias vdd 0 loop_node
xdac dac_p dac_n
+ vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0
+ vref ibias pbias vdd 0 feedback_dac

.control
set noaskquit
noise v(dac_out) vhold_p lin 1 1meg 1meg 1
setplot noise1
let dac_noise = onoise_spectrum
let value = dac_noise
set dac_value = "$&value"
noise v(node_out) vhold_p lin 1 1meg 1meg 1
let cm_noise = sqrt(onoise.m.xnode.xmcp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xnode.xmcn.msky130_fd_pr__pfet_01v8_lvt^2)
let node_noise = onoise_spectrum
let dac_noise_pa = $dac_value*1e12
let cm_noise_pa = cm_noise*1e12
let node_noise_pa = node_noise*1e12
let total_noise_pa = sqrt($dac_value^2 + node_noise^2)*1e12
echo "dac_noise_pa = $&dac_noise_pa"
echo "cm_noise_pa = $&cm_noise_pa"
echo "node_noise_pa = $&node_noise_pa"
echo "total_noise_pa = $&total_noise_pa"
.endc
.end
