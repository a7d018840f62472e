* Ring pair with three extracted capacitors on tap nets
.subckt ring_pair ctrlp ctrln tp0 tpb0 vdd vss
X0 vss tp10 tp0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 tp0 vss 2e-15
C1 tp0 tpb0 1f
C2 ctrlp vss 5e-15
.ends ring_pair
.subckt sampler inp inn clk q qb vdd vss
C0 tp0 vss 1e-12
.ends sampler
