* D-pin gate pair of sky130_fd_sc_hd__dfxtp_1
.subckt logic_pin d vdd vss
xpin_p node d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin_n node d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire d vss 10f
.ends logic_pin
