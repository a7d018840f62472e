.subckt clock_tree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 clk_logic vdd vss

* ROOT
* Three inversions to every sampler, so the samplers evaluate while clk is
* high and reset from its falling edge.
xnroot trunk clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six branches, light clock input
xproot trunk clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six branches, light clock input

* BRANCHES
xnbranch0 branch0 trunk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four leaves
xpbranch0 branch0 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four leaves
xnbranch1 branch1 trunk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four leaves
xpbranch1 branch1 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four leaves
xnbranch2 branch2 trunk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four leaves
xpbranch2 branch2 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four leaves
xnbranch3 branch3 trunk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four leaves
xpbranch3 branch3 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four leaves
xnbranch4 branch4 trunk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four leaves
xpbranch4 branch4 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four leaves
xnbranch5 branch5 trunk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four leaves
xpbranch5 branch5 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four leaves

* LEAVES
* The logic takes two inversions where a sampler takes one. Its first stage
* is twice a leaf and takes two places on its branch, so every branch sees
* four leaves.
xnleaf0 ck0 branch0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf0 ck0 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf1 ck1 branch0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf1 ck1 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf2 ck2 branch0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf2 ck2 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf3 ck3 branch0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf3 ck3 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf4 ck4 branch1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf4 ck4 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf5 ck5 branch1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf5 ck5 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf6 ck6 branch1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf6 ck6 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf7 ck7 branch1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf7 ck7 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf8 ck8 branch2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf8 ck8 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf9 ck9 branch2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf9 ck9 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf10 ck10 branch2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf10 ck10 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf11 ck11 branch2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf11 ck11 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf12 ck12 branch3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf12 ck12 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf13 ck13 branch3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf13 ck13 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf14 ck14 branch3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf14 ck14 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf15 ck15 branch3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf15 ck15 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf16 ck16 branch4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf16 ck16 branch4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf17 ck17 branch4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf17 ck17 branch4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf18 ck18 branch4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf18 ck18 branch4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf19 ck19 branch4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf19 ck19 branch4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf20 ck20 branch5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf20 ck20 branch5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnleaf21 ck21 branch5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one sampler clock
xpleaf21 ck21 branch5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one sampler clock
xnlogic1 logic_mid branch5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two leaf places
xplogic1 logic_mid branch5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two leaf places
xnlogic2 clk_logic logic_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic pin and its wire
xplogic2 clk_logic logic_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic pin and its wire

* ESTIMATED WIRE LOADS
ctrunk trunk vss 15f $ estimated wire load, 150 um trunk
cbranch0 branch0 vss 2.5f $ estimated wire load, 25 um branch
cbranch1 branch1 vss 2.5f $ estimated wire load, 25 um branch
cbranch2 branch2 vss 2.5f $ estimated wire load, 25 um branch
cbranch3 branch3 vss 2.5f $ estimated wire load, 25 um branch
cbranch4 branch4 vss 2.5f $ estimated wire load, 25 um branch
cbranch5 branch5 vss 2.5f $ estimated wire load, 25 um branch
cck0 ck0 vss 0.5f $ estimated wire load, leaf to sampler
cck1 ck1 vss 0.5f $ estimated wire load, leaf to sampler
cck2 ck2 vss 0.5f $ estimated wire load, leaf to sampler
cck3 ck3 vss 0.5f $ estimated wire load, leaf to sampler
cck4 ck4 vss 0.5f $ estimated wire load, leaf to sampler
cck5 ck5 vss 0.5f $ estimated wire load, leaf to sampler
cck6 ck6 vss 0.5f $ estimated wire load, leaf to sampler
cck7 ck7 vss 0.5f $ estimated wire load, leaf to sampler
cck8 ck8 vss 0.5f $ estimated wire load, leaf to sampler
cck9 ck9 vss 0.5f $ estimated wire load, leaf to sampler
cck10 ck10 vss 0.5f $ estimated wire load, leaf to sampler
cck11 ck11 vss 0.5f $ estimated wire load, leaf to sampler
cck12 ck12 vss 0.5f $ estimated wire load, leaf to sampler
cck13 ck13 vss 0.5f $ estimated wire load, leaf to sampler
cck14 ck14 vss 0.5f $ estimated wire load, leaf to sampler
cck15 ck15 vss 0.5f $ estimated wire load, leaf to sampler
cck16 ck16 vss 0.5f $ estimated wire load, leaf to sampler
cck17 ck17 vss 0.5f $ estimated wire load, leaf to sampler
cck18 ck18 vss 0.5f $ estimated wire load, leaf to sampler
cck19 ck19 vss 0.5f $ estimated wire load, leaf to sampler
cck20 ck20 vss 0.5f $ estimated wire load, leaf to sampler
cck21 ck21 vss 0.5f $ estimated wire load, leaf to sampler

.ends
