* FLIP-FLOP
* The master is transparent while ck is low, so d is taken on the rising edge.
.subckt retime_flop d q ck ckb vdd vss
xtmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
xtmp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
xmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master
xmip mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master
xmfn mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmfp mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xtfn mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
xtfp mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
xtsn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave gate
xtsp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave gate
xsin sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave
xsip sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave
xsfn sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xsfp sf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xtkn sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
xtkp sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
xoun q s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ DAC driver gate, logic pin and wire
xoup q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ DAC driver gate, logic pin and wire
.ends retime_flop

.subckt retime clk_in
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10
+ clk_retime vdd vss

* DELAY
* clk_in is the logic leaf, which rises with the samplers' sampling edge. Four
* long-channel inverters put the register edge about 3 ns later, past the
* samplers' slow decisions and well ahead of the next sample.
xdn1 delay1 clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, length sets about 3 ns at tt
xdp1 delay1 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow stage
xdn2 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage
xdp2 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow stage
xdn3 delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage
xdp3 delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow stage
xdn4 delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage
xdp4 delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow stage

* CLOCK DRIVERS
xbn1 ckd delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ sharpens the slow edge
xbp1 ckd delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sharpens the slow edge
xbn2 clk_retime ckd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 88 gates, wire and the logic pin
xbp2 clk_retime ckd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 88 gates, wire and the logic pin
xbn3 ckb clk_retime vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 88 gates and wire
xbp3 ckb clk_retime vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 88 gates and wire

* REGISTERS
xfp0 qp0 rp0 clk_retime ckb vdd vss retime_flop
xfp1 qp1 rp1 clk_retime ckb vdd vss retime_flop
xfp2 qp2 rp2 clk_retime ckb vdd vss retime_flop
xfp3 qp3 rp3 clk_retime ckb vdd vss retime_flop
xfp4 qp4 rp4 clk_retime ckb vdd vss retime_flop
xfp5 qp5 rp5 clk_retime ckb vdd vss retime_flop
xfp6 qp6 rp6 clk_retime ckb vdd vss retime_flop
xfp7 qp7 rp7 clk_retime ckb vdd vss retime_flop
xfp8 qp8 rp8 clk_retime ckb vdd vss retime_flop
xfp9 qp9 rp9 clk_retime ckb vdd vss retime_flop
xfp10 qp10 rp10 clk_retime ckb vdd vss retime_flop
xfn0 qn0 rn0 clk_retime ckb vdd vss retime_flop
xfn1 qn1 rn1 clk_retime ckb vdd vss retime_flop
xfn2 qn2 rn2 clk_retime ckb vdd vss retime_flop
xfn3 qn3 rn3 clk_retime ckb vdd vss retime_flop
xfn4 qn4 rn4 clk_retime ckb vdd vss retime_flop
xfn5 qn5 rn5 clk_retime ckb vdd vss retime_flop
xfn6 qn6 rn6 clk_retime ckb vdd vss retime_flop
xfn7 qn7 rn7 clk_retime ckb vdd vss retime_flop
xfn8 qn8 rn8 clk_retime ckb vdd vss retime_flop
xfn9 qn9 rn9 clk_retime ckb vdd vss retime_flop
xfn10 qn10 rn10 clk_retime ckb vdd vss retime_flop

* ESTIMATED WIRE LOADS
cwck clk_retime vss 30f $ estimated wire load, along 22 registers
cwckb ckb vss 25f $ estimated wire load, along 22 registers
cwin clk_in vss 5f $ estimated wire load
cwp0 rp0 vss 3f $ estimated wire load
cwp1 rp1 vss 3f $ estimated wire load
cwp2 rp2 vss 3f $ estimated wire load
cwp3 rp3 vss 3f $ estimated wire load
cwp4 rp4 vss 3f $ estimated wire load
cwp5 rp5 vss 3f $ estimated wire load
cwp6 rp6 vss 3f $ estimated wire load
cwp7 rp7 vss 3f $ estimated wire load
cwp8 rp8 vss 3f $ estimated wire load
cwp9 rp9 vss 3f $ estimated wire load
cwp10 rp10 vss 3f $ estimated wire load
cwn0 rn0 vss 3f $ estimated wire load
cwn1 rn1 vss 3f $ estimated wire load
cwn2 rn2 vss 3f $ estimated wire load
cwn3 rn3 vss 3f $ estimated wire load
cwn4 rn4 vss 3f $ estimated wire load
cwn5 rn5 vss 3f $ estimated wire load
cwn6 rn6 vss 3f $ estimated wire load
cwn7 rn7 vss 3f $ estimated wire load
cwn8 rn8 vss 3f $ estimated wire load
cwn9 rn9 vss 3f $ estimated wire load
cwn10 rn10 vss 3f $ estimated wire load
.ends retime
