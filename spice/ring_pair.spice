* DELAY CELL
* outp follows inp, so the ring takes its one inversion at the wrap.
.subckt ring_cell inp inn outp outn ctrl vring vss
xinp outn inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; overpowers latch and aux
xinn outp inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; overpowers latch and aux
xlatchp outn outp vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak latch, 1.5 um to keep the halves together on vring
xlatchn outp outn vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak latch, 1.5 um to keep the halves together on vring
xauxp outp ctrl vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5  ; as the diode units, wide for mirror headroom
xauxn outn ctrl vring vring sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5  ; as the diode units, wide for mirror headroom
.ends ring_cell

.subckt ring_pair ctrlp ctrln tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tpb7 tpb8 tpb9 tpb10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tnb7 tnb8 tnb9 tnb10 vring vss

* RING_P
xp0 tpb10 tp10 tp0 tpb0 ctrlp vring vss ring_cell  ; crossed wrap
xp1 tp0 tpb0 tp1 tpb1 ctrlp vring vss ring_cell
xp2 tp1 tpb1 tp2 tpb2 ctrlp vring vss ring_cell
xp3 tp2 tpb2 tp3 tpb3 ctrlp vring vss ring_cell
xp4 tp3 tpb3 tp4 tpb4 ctrlp vring vss ring_cell
xp5 tp4 tpb4 tp5 tpb5 ctrlp vring vss ring_cell
xp6 tp5 tpb5 tp6 tpb6 ctrlp vring vss ring_cell
xp7 tp6 tpb6 tp7 tpb7 ctrlp vring vss ring_cell
xp8 tp7 tpb7 tp8 tpb8 ctrlp vring vss ring_cell
xp9 tp8 tpb8 tp9 tpb9 ctrlp vring vss ring_cell
xp10 tp9 tpb9 tp10 tpb10 ctrlp vring vss ring_cell

* RING_N
xn0 tnb10 tn10 tn0 tnb0 ctrln vring vss ring_cell  ; crossed wrap
xn1 tn0 tnb0 tn1 tnb1 ctrln vring vss ring_cell
xn2 tn1 tnb1 tn2 tnb2 ctrln vring vss ring_cell
xn3 tn2 tnb2 tn3 tnb3 ctrln vring vss ring_cell
xn4 tn3 tnb3 tn4 tnb4 ctrln vring vss ring_cell
xn5 tn4 tnb4 tn5 tnb5 ctrln vring vss ring_cell
xn6 tn5 tnb5 tn6 tnb6 ctrln vring vss ring_cell
xn7 tn6 tnb6 tn7 tnb7 ctrln vring vss ring_cell
xn8 tn7 tnb7 tn8 tnb8 ctrln vring vss ring_cell
xn9 tn8 tnb8 tn9 tnb9 ctrln vring vss ring_cell
xn10 tn9 tnb9 tn10 tnb10 ctrln vring vss ring_cell

.ends ring_pair
