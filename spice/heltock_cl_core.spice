.subckt heltock_cl_core vinp vinn ibias vcm_cl clk settle
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ clk_logic vdd vss

* RING RAIL AND REFERENCE
xsupply ibias vring vref vdd vss ring_supply

* LOOP
xnode vinp vinn sp sn vcm_cl settle pbias vdd vss loop_node
xdac sp sn
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ vref ibias pbias vdd vss feedback_dac
xgm sp sn ibias ctrlp ctrln vring vdd vss loop_gm

* RINGS AND CLOCKS
xrings ctrlp ctrln
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tpb7 tpb8 tpb9 tpb10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tnb7 tnb8 tnb9 tnb10
+ vring vss ring_pair
xclocks clk
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
+ ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21
+ clk_sampled vdd vss clock_tree

* SAMPLERS
xsp0 tp0 tpb0 ck0 qp0 qpb0 vdd vss sampler
xsp1 tp1 tpb1 ck1 qp1 qpb1 vdd vss sampler
xsp2 tp2 tpb2 ck2 qp2 qpb2 vdd vss sampler
xsp3 tp3 tpb3 ck3 qp3 qpb3 vdd vss sampler
xsp4 tp4 tpb4 ck4 qp4 qpb4 vdd vss sampler
xsp5 tp5 tpb5 ck5 qp5 qpb5 vdd vss sampler
xsp6 tp6 tpb6 ck6 qp6 qpb6 vdd vss sampler
xsp7 tp7 tpb7 ck7 qp7 qpb7 vdd vss sampler
xsp8 tp8 tpb8 ck8 qp8 qpb8 vdd vss sampler
xsp9 tp9 tpb9 ck9 qp9 qpb9 vdd vss sampler
xsp10 tp10 tpb10 ck10 qp10 qpb10 vdd vss sampler
xsn0 tn0 tnb0 ck11 qn0 qnb0 vdd vss sampler
xsn1 tn1 tnb1 ck12 qn1 qnb1 vdd vss sampler
xsn2 tn2 tnb2 ck13 qn2 qnb2 vdd vss sampler
xsn3 tn3 tnb3 ck14 qn3 qnb3 vdd vss sampler
xsn4 tn4 tnb4 ck15 qn4 qnb4 vdd vss sampler
xsn5 tn5 tnb5 ck16 qn5 qnb5 vdd vss sampler
xsn6 tn6 tnb6 ck17 qn6 qnb6 vdd vss sampler
xsn7 tn7 tnb7 ck18 qn7 qnb7 vdd vss sampler
xsn8 tn8 tnb8 ck19 qn8 qnb8 vdd vss sampler
xsn9 tn9 tnb9 ck20 qn9 qnb9 vdd vss sampler
xsn10 tn10 tnb10 ck21 qn10 qnb10 vdd vss sampler

* RETIMING
* One register a sampler on a branch about 3 ns after the sampling edge,
* so the DAC and the logic see the same bits at one instant.
xretime clk_sampled
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ clk_logic vdd vss retime

* TAP ROUTES
* About 60 um from the ring pair's edge to each sampler; they belong to no
* block, so their estimated loads stay here.
croute_tp0 tp0 vss 8f
croute_tpb0 tpb0 vss 8f
croute_tp1 tp1 vss 8f
croute_tpb1 tpb1 vss 8f
croute_tp2 tp2 vss 8f
croute_tpb2 tpb2 vss 8f
croute_tp3 tp3 vss 8f
croute_tpb3 tpb3 vss 8f
croute_tp4 tp4 vss 8f
croute_tpb4 tpb4 vss 8f
croute_tp5 tp5 vss 8f
croute_tpb5 tpb5 vss 8f
croute_tp6 tp6 vss 8f
croute_tpb6 tpb6 vss 8f
croute_tp7 tp7 vss 8f
croute_tpb7 tpb7 vss 8f
croute_tp8 tp8 vss 8f
croute_tpb8 tpb8 vss 8f
croute_tp9 tp9 vss 8f
croute_tpb9 tpb9 vss 8f
croute_tp10 tp10 vss 8f
croute_tpb10 tpb10 vss 8f
croute_tn0 tn0 vss 8f
croute_tnb0 tnb0 vss 8f
croute_tn1 tn1 vss 8f
croute_tnb1 tnb1 vss 8f
croute_tn2 tn2 vss 8f
croute_tnb2 tnb2 vss 8f
croute_tn3 tn3 vss 8f
croute_tnb3 tnb3 vss 8f
croute_tn4 tn4 vss 8f
croute_tnb4 tnb4 vss 8f
croute_tn5 tn5 vss 8f
croute_tnb5 tnb5 vss 8f
croute_tn6 tn6 vss 8f
croute_tnb6 tnb6 vss 8f
croute_tn7 tn7 vss 8f
croute_tnb7 tnb7 vss 8f
croute_tn8 tn8 vss 8f
croute_tnb8 tnb8 vss 8f
croute_tn9 tn9 vss 8f
croute_tnb9 tnb9 vss 8f
croute_tn10 tn10 vss 8f
croute_tnb10 tnb10 vss 8f
.ends heltock_cl_core
