.subckt clock_tree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 clk_logic vdd vss

* ROOT
xnroot clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on pad
xproot clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ light load on pad
xntrunk trunk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six branches
xptrunk trunk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives six branches

* BRANCHES
xnbranch0 branch0 trunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four leaves
xpbranch0 branch0 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaves
xnbranch1 branch1 trunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four leaves
xpbranch1 branch1 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaves
xnbranch2 branch2 trunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four leaves
xpbranch2 branch2 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaves
xnbranch3 branch3 trunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four leaves
xpbranch3 branch3 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaves
xnbranch4 branch4 trunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four leaves
xpbranch4 branch4 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaves
xnbranch5 branch5 trunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four leaves
xpbranch5 branch5 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaves

* LEAVES
* The logic leaf is twice the size for its longer wire, and takes the
* place of two leaves on its branch.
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
xnleaf22 clk_logic branch5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ logic pin and 20 fF wire
xpleaf22 clk_logic branch5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ logic pin and 20 fF wire

* ESTIMATED WIRE LOADS
cwtrunk trunk vss 15f $ estimated wire load, 150 um trunk
cwbranch0 branch0 vss 2.5f $ estimated wire load, 25 um branch
cwbranch1 branch1 vss 2.5f $ estimated wire load, 25 um branch
cwbranch2 branch2 vss 2.5f $ estimated wire load, 25 um branch
cwbranch3 branch3 vss 2.5f $ estimated wire load, 25 um branch
cwbranch4 branch4 vss 2.5f $ estimated wire load, 25 um branch
cwbranch5 branch5 vss 2.5f $ estimated wire load, 25 um branch
cwck0 ck0 vss 0.5f $ estimated wire load, leaf to sampler
cwck1 ck1 vss 0.5f $ estimated wire load, leaf to sampler
cwck2 ck2 vss 0.5f $ estimated wire load, leaf to sampler
cwck3 ck3 vss 0.5f $ estimated wire load, leaf to sampler
cwck4 ck4 vss 0.5f $ estimated wire load, leaf to sampler
cwck5 ck5 vss 0.5f $ estimated wire load, leaf to sampler
cwck6 ck6 vss 0.5f $ estimated wire load, leaf to sampler
cwck7 ck7 vss 0.5f $ estimated wire load, leaf to sampler
cwck8 ck8 vss 0.5f $ estimated wire load, leaf to sampler
cwck9 ck9 vss 0.5f $ estimated wire load, leaf to sampler
cwck10 ck10 vss 0.5f $ estimated wire load, leaf to sampler
cwck11 ck11 vss 0.5f $ estimated wire load, leaf to sampler
cwck12 ck12 vss 0.5f $ estimated wire load, leaf to sampler
cwck13 ck13 vss 0.5f $ estimated wire load, leaf to sampler
cwck14 ck14 vss 0.5f $ estimated wire load, leaf to sampler
cwck15 ck15 vss 0.5f $ estimated wire load, leaf to sampler
cwck16 ck16 vss 0.5f $ estimated wire load, leaf to sampler
cwck17 ck17 vss 0.5f $ estimated wire load, leaf to sampler
cwck18 ck18 vss 0.5f $ estimated wire load, leaf to sampler
cwck19 ck19 vss 0.5f $ estimated wire load, leaf to sampler
cwck20 ck20 vss 0.5f $ estimated wire load, leaf to sampler
cwck21 ck21 vss 0.5f $ estimated wire load, leaf to sampler

.ends
