# Design notes

Each entry is a failure met while designing, its cause and its fix.

## Logic

- **Word saturated inside the input range.** With the plan's word gain of 1/16, the logic testbench's widest-span case (rings at 85 and 20 MHz, 14.3 counts a sample) read 2047 where 2234 was due, so every input above about 0.366 V gave the same word. Cause: the gain was set for the typical span only, and the rows allow a wider one. Fix: the sinc2 output is scaled by 7/128, which gives 1955 LSB at the widest span; the testbench keeps the case and the project row logic_span bounds logic.span_word.
- **Phase decode assumed inverting stages.** The plan's decoder inverted alternate taps, but our delay cell does not invert (outp follows inp) and the ring takes its one inversion at a crossed wrap. Cause: the cell's polarity was fixed after the plan was written. Fix: the decoder reads the 11 taps as a circular thermometer code directly; the testbench builds its tap patterns the same way.

## Logic flow

- **Setup slack at the slow corner.** The stock flow on the first RTL gave -8.96 ns of setup slack at ss, 1.60 V, -40 C, with 0.23 ns of hold slack at ff, 1.95 V, -40 C and no route or design-rule violations. Cause: the taps were captured on the falling edge, and the phase decode, the modulo-22 difference and the ring subtraction had to reach diff, over_p, over_n and last_p, last_n by the next rising edge, half a period later. A full adder takes about 1.3 ns at this corner, and the decode alone missed half a period by 1.5 to 4.2 ns. Synthesis settings did not close it: without the full-adder map the slack was -5.95 ns, but the integrators became ripple chains that missed by 2.3 ns, and without -noabc as well it was -6.49 ns. Fix: the logic registers the captured taps again on the rising edge and then the decoded phases (two clocks more latency, with primed delayed to match, so the whole bench's sample-to-word latency is 6 clocks), and forms comb2 as integ2 - held2 - held1 in one expression. With the two registers alone comb2 missed by 0.50 ns, because the comb's two chained 18-bit subtractions took the whole period. The flow bench then gave +0.35 ns of setup slack, 0.15 ns of hold slack and no violations, and the Icarus testbench and the cocotb bench passed unchanged in what they check.
- **Test phases missed their output budget.** With a 3 ns output delay the test_phase outputs missed by up to 1.2 ns at the slow corner, because they leave on the falling edge and have half a period. Fix: every output has 2 ns (a fifth of the period), which still covers the wire to the microcontroller's registers, their setup and the skew between the two clock trees.
- **No slack by corner.** The flow's metrics hold only the worst slack over both corners, and report_worst_slack in this OpenROAD takes no corner, because OpenSTA now works in scenes. Fix: a script at the end of the flow's final report (POST_FINAL_REPORT_TCL) writes each scene's worst setup and hold slack and the slew, capacitance and fanout violation counts, and heltock.flow takes the worst and checks it against the flow's own figure.

## Input buffer

- **Ictl spread over corners with a fixed vcm.** With vcm from ibias in a poly resistor, Ictl at zero input ran from 17 uA (fast_hot) to 41 uA (slow_cold), and at slow_cold and +full scale it was capped near 51 uA because the mirror output had only 0.14 V left. Cause: the follower's Vsg and the NMOS diode's Vgs move differently over process and temperature, and the control diode needs about 1.16 V at slow_cold. Fix: vcm comes from a quarter-scale replica of one side, so zero input gives Ictl = Ics/2 at every corner (28.5 to 30.3 uA); the resistor is split into the transfer resistor and mirror degeneration. Note that vcm now moves from 0.32 V (slow_cold) to 0.61 V (fast_hot).
- **Follower-pair offset too high.** The first sizing gave sigma(Vos) = 2.08 mV. Cause: resistor and Ics mismatch, and a plain NMOS mirror whose offset appears four times larger at the input. Fix: wider resistors (w = 5.73), Ics of 150/5, degenerated mirrors; 1.17 mV at tt from 30 fixed-seed samples.
- **Control diode sets a 4% ring-to-ring current mismatch.** The interface diode (w = 2, l = 0.5) and the small auxiliary devices have sigma(Vth) near 11 mV, which is about 16 mV input-referred between the rings. Cause: device area fixed by the interface. Fix: the diode is 16 separate auxiliary units (w = 0.48, l = 0.5) a side, 3.84 um2, which halves its sigma(Vth) to 5.6 mV. The count is not what limits supply rejection (see below); 16 units bring the diode's threshold spread close to that of the mean of a ring's 22 auxiliaries (4.7 mV) at an analog power that stays under the limit.
- **Rings too slow on the budgeted node load.** With 4 fF on every link and 8 fF on every tap route the rings ran at 14.6 MHz (slow_cold, -40 C) at -full scale. Fix: the mirror output has a gain of 6.8 (xmop and xmon 6.8 times xmdp's width, xrop and xron 1/6.8 of xrdp's length) into the 16 diode units, so every auxiliary carries 6.8/16 of the R1 current in place of 0.24 of it, 1.77 times as much. This gain is the single knob for the ring current; the front end and the Ics bound scale with it only through the mirror. The ring bench now gives 25.0 to 57.5 MHz at slow_cold (-40 C), 28.6 to 63.6 MHz at tt (-40 C) and 31.8 to 69.3 MHz at fast_hot (-40 C), with at most 81.6 MHz over range (fast_hot, -40 C) and 79.5 MHz at ff, 1.62 V, -40 C. Analog power in the whole bench at tt is 1.95 mW, up from 1.10 mW. The mirror devices went from l = 8 to l = 2 with the same W/L, which cuts their channel charge and keeps the gate area on dp (190 um2) under its old 770 um2 despite the gain.
- **Supply rejection at three sigma was set by the auxiliaries and the sampling clock.** Runs of the psr deck at tt with a fixed threshold offset on one group of one ring (first cut, Kdiff 55 MHz/V) gave these input-referred errors: all 22 auxiliaries 10 mV, 1.72 mV; control diode 20 mV, 0.85 mV; all 22 NMOS inputs 10 mV, 1.36 mV; all latch devices 10 mV, 0.73 mV; follower 5 mV, 1.12 mV. Scaled to each group's sigma, the auxiliaries lead (about 0.8 mV for each ring), then the diode, the NMOS inputs, the follower offset and the latch. With the sampler clock stopped the same auxiliary and follower offsets gave 0.49 and 0.17 mV, so most of the error is the samplers' kick-back, which moves each ring period by about 0.3% at the beat with the 100 MHz clock; a 100 ns window holds only three to five periods, and any ring-to-ring difference makes the two rings read that beat differently. A 1 pF capacitor on each control line left the auxiliary case at 1.66 mV, so the kick-back acts on the taps, not through the control lines. With the kit's own mismatch on one group at a time on the re-centred design, the auxiliaries alone gave 1.27 and 1.05 mV (seeds 1 and 2) and the 16 diode units alone 0.55 and 0.87 mV. Over 20 fixed-seed samples at tt (`make mismatch`) the re-centred design gives 0.05 to 1.67 mV (34.6 to 65.6 dB), with a mean of 0.59 mV, a standard deviation of 0.40 mV and an rms of 0.71 mV, inside the 0.95 mV target for sigma. The higher ring current raised Kdiff from 55 to 83 MHz/V, which divides every such error. The single-group runs do not add up to the full samples (seed 1 reads 0.63 mV with every group mismatched and 1.27 mV with the auxiliaries alone), which fits a window error that depends on the rings' relative phase more than on the size of the mismatch. The auxiliary area belongs to the ring cell, and longer psr windows or a sampler with less kick-back would cut the window error further.
- **Rings near fmin on the extracted pair.** With the drawn pair (5.5 to 6.8 fF of wiring a tap) and the samplers' kick-compensation dummies the mirror gain of 6.8 left fmin near 21 MHz at slow_cold, -40 C. Fix: mirror gain 7.5 (xmop and xmon w = 90, xrop and xron l = 6.893), which gives 22.2 MHz there and 72.1 MHz over range at fast_hot, -40 C.
- **Model SNDR missed 50 dB at slow_cold.** The first model bench runs gave 44.8 and 45.7 dB at slow_cold (two mismatch samples), with HD3 at -45.6 dBc, against 52.9 to 53.3 dB at tt and fast_hot. Cause: at +full scale the control diode needs about 1.33 V at 288 uA at ss, 1.62 V, -40 C, so ctrlp fell to 0.29 V and the mirror output (xmop, 0.15 V on its degeneration) had 0.14 V across it, at the edge of triode. Each ring's tuning compressed at its fast end (the last 0.13 V step of ring_p gave 3.0 MHz against 5.6 MHz for the first). Fix, in three steps, each run with the model bench at slow_cold:
  - mirror devices twice as wide and the degeneration halved (xmop and xmon w = 180, xrop and xron l = 3.447, the diode and the replica to match): 49.4 and 49.5 dB, HD3 -50 dBc, but the transfer slope rose by 14% and fmin fell to 19.4 MHz at slow_cold, -40 C;
  - the transfer resistors lengthened (l = 100, the replica's l = 47.4) to bring the slope back to about 454 uA/V;
  - the mirror gain raised to 7.8 (xmop and xmon w = 187.2, xrop and xron l = 3.314) to restore the current at -full scale: fmin 21.4 MHz at slow_cold, -40 C, and 51.7 and 52.4 dB, with HD3 -53 dBc and 0.22 V across the mirror output at +full scale.
  What is left of the distortion is each ring's own compression (frequency grows about as the 0.8th power of the auxiliary current). The stretch row (56 dB) stays open.
- **Bench monitors loaded the supply.** The first power figure was 27 uA too high because the Ictl monitors drew from the block's supply. Fix: the monitors have their own supply.
- **Mirror in triode on the lower rail.** With the 0.48/0.5 diode and auxiliary units on a 1.44 V rail, the mirror output kept 0.08 V at slow_cold and +full scale, and Ictl stopped at 255 uA. Cause: the control diode's Vsg now comes off vring, not vdd. Fix: 0.96/0.5 units in the diodes and in the ring cells alike, which keep the mirror ratio and leave 0.24 to 0.31 V across the mirror output there with vring from 1.40 to 1.47 V.
- **Rings fast on the ring rail.** On a 1.44 V rail the ring pair alone ran at 72.7 to 80.3 MHz with 210 uA in each control diode, against 53.5 to 56.0 MHz on vdd. Cause: each node swings to vring in place of vdd, and the 1.5 um latch is about twice as strong as the 3 um one. Fix: mirror gain 7.2 (xmop and xmon w = 172.8, xrop and xron l = 3.59), which gives Ictl of 185 to 197 uA at zero input. With vring from 1.40 to 1.48 V (1.47 V at 1.62 V) the ring bench then gives fmin of at least 24.8 MHz (slow_cold, -40 C, 1.40 V), fmax of at most 73.0 MHz and over range of at most 87.9 MHz (fast_hot, -40 C, 1.40 V), and ff, 1.62 V, -40 C gives 82.1 MHz over range at 1.44 V. Note that a lower gain would centre the range between the rows, but we keep the margin at fmin, where the rail's spread moves the figure most.

- **Supply rejection near full scale set by the buffer on the regulated rail.** With the rings on vring, a psr run at +0.36 V with shorter windows read 29.7 to 32.5 dB at slow_cold (2.1 to 2.9 mV input-referred over three samples) against 33.7 to 44.6 dB elsewhere. A short deck at slow_cold, sample 3 (+0.36 V from the start, 300 ns windows) gave 2.39 mV, and 1.34 mV with the buffer on its own fixed supply while the rest saw the step, so the buffer carries about half of it. A DC run of the buffer bench at slow_cold with +-0.18 V on the pins moved both control currents by about 9 uA (3.6% and 8.5%) for 1.62 to 1.71 V, and vcm by 16.5 mV. Cause: the common control current follows vdd through vcm, and the rings' tuning curves (frequency rising about as the 0.8th power of the current) turn a common current shift into a difference at +0.36 V. Attempts, none of which is in the design: current sources of twice the width (Ics 60/1) halved the common ring shift but left the difference at 2.4 mV; a cascode on the replica's current source, biased from an lvt diode so that both devices saturate, left vcm moving 14.6 mV; a replica source four times longer (30/4) moved vcm 9.4 mV but shifted vcm itself to 0.21 V, off the ratio to the main sources. Not fixed in the buffer: with psr windows long enough for the rail to settle, the CI run of cbc84b7 reads 31.0 to 35.4 dB at slow_cold, so the row is met with 1 dB to spare, and what else in the replica and the bias turnaround moves vcm with vdd is still to be found.

## Ring pair

- **Rings far too fast.** The first cell (latch 0.55/0.35, auxiliary w = 1) ran at 158 to 263 MHz. Cause: the strong latch, not the control current, set the speed. Fix: a weak long latch (0.42/3) and small auxiliary devices.
- **Three-edge mode.** With a latch length of 4 um one ring stayed in a three-edge mode for 500 ns after a 20 ns ramp. Fix: latch length 3 um; rings started in three- and five-edge states fall back to the fundamental within one period.
- **Full circuit 20% faster than the block bench.** With the real buffer and samplers the first cut reached 87.8 MHz at full scale and 103 MHz over range at fast_hot, -40 C (rows 85 and 100 MHz). Cause: the block bench loaded each tap with a plain NMOS gate, which is heavier than the StrongARM input while its tail is off, and Ictl over range is higher at -40 C. Fix: auxiliary width from 0.55 to 0.48 um.
- **Even taps cross higher than odd ones.** On the extracted pair, with the couplings balanced and the samplers' kick compensated, the mean crossing levels of a ring's taps still alternate by about 0.04 V from tap to tap (spread 0.057 to 0.064 V at the three corners, against 0.011 to 0.014 V on the schematic with equal plain-C links). Cause: the outgoing link of every cell couples 0.30 to 0.37 fF to the next stage, which switches later, and the cells alternate in orientation along a row. A run with these couplings moved to ground and equal totals gave the same spread, so plain capacitance does not explain all of it. Not fixed: the project row ring_crossing_spread (0.05 V) stays open with its best figure. A cell whose outgoing link does not cross its own cell would remove it. The spread is a fixed phase error of each threshold, which the model is to carry.
- **Taps crossed at up to 1.08 V on the lower rail.** At slow_cold -40 C on a 1.44 V rail the taps crossed from 0.14 to 1.08 V and the fast ring ran 8% fast. Cause: the 0.42/3 latch is too weak for the smaller swing, and a ring's two halves drifted about 1 ns apart. A 2 um latch still let one mismatch sample at slow_cold fall into the same state at ring_n's fastest level (model SNDR 35.0 dB, HD2 -35 dBc). Fix: a 0.42/1.5 latch. With it and the re-centred current (Input buffer) the model gave 52.3 to 53.6 dB on both mismatch samples at tt, slow_cold and fast_hot, with vring at 1.40, 1.44 and 1.48 V (1.47 V at slow_cold). HD2 stayed at -65 dBc or below, and the taps crossed from 0.41 to 0.68 V at slow_cold on every rail.

## Layout

- **Cells drawn twice.** The second Magic run in one folder gave hundreds of DRC errors in the device cells. Cause: `load` read the cells saved by the run before, and the generators drew over them. Fix: `make layout` empties build/layout before it runs Magic.
- **Devices off their coordinates.** With one gate contact, the input NMOS sat 0.155 um and the auxiliary PMOS 0.18 um away from where the script put them, and the NMOS diffusion overlapped the vss tap. Cause: a kit generator with one gate contact centres the whole device, not the gate. Fix: the script places those devices with the offset.
- **Default gate contacts collided.** The generators draw a gate contact at both ends, so the NMOS's bottom contact landed on the vss tap and the auxiliary's on the latch's top contact. Fix: the NMOS and auxiliary devices keep their top contact only, and each latch keeps only the contact its cross-coupling lands on.
- **Rails overlapped between cells.** With the taps and rails inside the delay cell, the staggered row B overlapped row A's tap contacts by half a cell, which Magic refuses between subcells. Fix: the ring cell draws the rails, taps and wells once for both rows.
- **Links crossed on one track.** The right spine's outgoing link and the incoming link to the right input gate share an x span in every cell. Fix: the right link leaves on its own track and drops to the gate's track in the next cell.
- **Tap load over budget.** The first extraction gave 5.2 to 7.0 fF of wiring on each tap net against the 4 fF budget, and the ring pair alone ran at 35.1 MHz at tt against 44.8 MHz for the schematic with 4 fF estimates. Cause: about a third of it was coupling between tp and tpb of the same stage, mostly their metal3 stubs running side by side, and each latch carried two 3 um gate contacts. Fix: one gate contact a latch, each stub rises over the latch whose gate is its own net, so the complement's stub is a cell away, and the stubs run on metal4. The taps now carry 4.7 to 5.8 fF (38.3 MHz alone at tt). Not fixed: the wiring is still over the budget, mostly link and stub length set by the 8 um cell pitch, and row B's taps carry about 0.4 fF more than row A's because their stubs cross row A.
- **Stubs from the spine foot.** Taking every stub from the bottom of its spine, so that both rows' stubs would be nearly equal, raised the complement coupling to 1.5 to 1.6 fF a tap, because a stub then crosses the latch gate of the complement. Fix: none; the stubs leave from the outgoing links.
- **Ring range below the rows on the extracted pair.** With the extracted pair and the 8 fF tap routes of the core, the ring bench gave fmin 17.9 MHz at tt and -40 C. At tt and 85 C and at slow_cold the -full-scale window held a single edge, so the bench gave no figure; read from its waveform by hand, the slow ring ran at about 18.5 MHz there at tt and at 13.0 MHz (-40 C) and 14.2 MHz (85 C) at slow_cold. Cause: the wiring above. Not fixed here: the auxiliary current is to be re-centred on the extracted load. The stacked floorplan below gave the same at tt (fmin 17.9 MHz, fmax 38.8 MHz and over range 47.0 MHz at -40 C, a single edge at 85 C), as its rings carry the same wiring.
- **Interleaved rings cross.** We found no interleaved floorplan for the present delay cell that keeps every ring-to-ring coupling near 0.01 fF. With identical cells in the order p, n in a row, each ring_p link passes over a ring_n cell, and at every cell boundary the link leaving one ring and the link arriving at the other swap sides, so they must cross. Rows of one ring each in the order p, n, p, n put the two centroids a row apart and cross the two turns. The order p, n, n, p nests ring_n inside ring_p, whose turn and wrap then run round the row ends, about 17 um against 8 um for its other links. A p, n row also doubles every link to two cell pitches (16 um here). Cause: a crossing of two minimum-width wires couples 0.014 to 0.070 fF (table below, test wires extracted with the kit's Magic rules), and a vss patch between the layers only helps once it reaches about 4 um past the crossing on each side, which no cell boundary has room for. Fix, for now: ring_n's half is the mirror image of ring_p's drawn under it, in place of beside it. The two rings take the same columns, so their centroids coincide in x and lie 16.0 um apart in y (52.8 um apart in x before), stages 6 to 10 of the two rings face each other across the vdd rails, and nothing of one ring crosses the other. The taps of ring_p leave at the top edge and those of ring_n at the bottom. Not fixed: stages 0 to 5 of the two rings are 22 um apart. A cell meant for the interleave would bring every ring connection (inputs, outputs and the auxiliary gates) to one edge and be about half as wide, with the latch devices on end. Placed mirrored top to bottom for ring_n, it lets each ring's links and control line run in a channel of their own on opposite sides of a row, so that the two loops cross only at the turn and the wrap, where a large plate fits.
- **Rows B coupled across the axis.** With the two row B vdd rails 0.7 um apart, each node of stages 6 to 10 coupled 0.013 to 0.028 fF to its namesake in the other ring, 0.18 fF in all. Vss lines on li, metal1 and metal2 between the rails barely changed the extracted figure, which fell with distance only (the kit's side halo is 8 um). Fix: the rails are 2.5 um apart with a substrate tap and a vss metal2 line between them, which leaves at most 0.0069 fF between two nodes and 0.066 fF in all.

| Crossing of minimum-width wires | Coupling (fF) |
|---|---|
| metal1 under metal2 | 0.033 |
| metal1 under metal3 | 0.027 |
| metal1 under metal4 | 0.014 |
| metal2 under metal4 | 0.019 |
| metal3 under metal4 | 0.070 |
| metal1 under metal3, vss metal2 patch 4 um square | 0.010 |
| metal1 under metal3, vss metal2 patch 8 um square | 0.004 |

- **Crossing level followed the rising net.** On the extracted pair the ring bench at tt gave each tap a crossing level that moved by up to 0.21 V with the net that was rising, with a sign that alternated from tap to tap. The balanced per-tap levels spread 0.07 to 0.17 V within a ring, and single crossings ran from 0.22 to 0.70 V. Cause: every tap net coupled to nodes of other stages, and differently for its two nets. Row B's stubs rose over row A's links and latches (tp1 to tp9 0.63 fF). The right input link, which has to cross its next cell to reach its gate, coupled to that cell's nodes (tp0 to tpb1 0.47 fF) where the left link did not, so each right-spine net carried 0.1 to 0.8 fF more than its complement. The right and left spines take tp and tpb in turn, hence the alternating sign. Fix:
  - Every stub runs between vss lines on metal4, tied to a vss bar on metal3 along the top edge, and row B's stubs rise where row A has no metal3. Couplings between the rows fell to 0.04 fF or less.
  - A vss line on metal2 lies over the vss rail that rows A and B share.
  - Both input gates jog off their spine alike, and the right link passes both spines of its next cell on metal3. Its coupling to the next stage fell to 0.30 to 0.37 fF, against 0.11 fF for a left link.
  - A metal4 tail under each left-spine stub adds wiring to that net (row A over the rail, row B over the stage's own right latch, stage 5 along the end of stage 6). The tails leave each left-spine net 0.05 to 0.30 fF heavier than its complement, because the right link's coupling to the switching next stage loads its net more than the same plain capacitance would. With equal totals the crossings still moved by up to 0.07 V at tt and -40 C.

  The taps now carry 5.5 to 5.8 fF in row A and 6.0 to 6.8 fF in row B, at the turn and at the wrap (4.7 to 5.8 fF before). The ring bench gave the figures below, and the crossings moved with the rising net by at most 0.05 V at tt and 0.08 V at slow_cold. At fast_hot the fast ring stayed within 0.08 V (0.17 V on the earlier layout), but the slow ring moved by up to 0.08 V at -40 C and 0.15 V at 85 C, about as before (0.11 and 0.14 V). There the sign differed between ring_p and ring_n, although the two layouts are mirror images, and between runs of layouts that differ only in the tails. We take this error to come from the few edges of the slow ring in each window and the samplers' kick-back rather than from the wiring, but have not shown it. Also not fixed: the slow ring at fast_hot crosses at 0.17 to 0.33 V (from 0.14 V before), partly under the 0.2 V that the sampler bench covers, and the spread of the balanced levels. In the fast ring the even and odd taps differ by about 0.06 V, and the slow ring, which gives few edges in a window, scatters by 0.1 to 0.17 V at tt. A what-if run at tt and -40 C on an earlier cut, with every coupling between different stages moved to ground and the totals of each pair made equal, gave the same spread, so the wiring does not set it.

| Corner | fmin (MHz) | fmax (MHz) | Over range (MHz) | Crossing min (V) | Crossing max (V) | Crossing spread (V) |
|---|---|---|---|---|---|---|
| tt, -40 C | 24.46 | 54.63 | 64.53 | 0.283 | 0.611 | 0.109 |
| tt, 85 C | 25.11 | 51.25 | 63.17 | 0.279 | 0.620 | 0.161 |
| slow_cold, -40 C | 21.38 | 49.23 | 54.21 | 0.366 | 0.657 | 0.084 |
| slow_cold, 85 C | 22.64 | 46.48 | 51.80 | 0.353 | 0.671 | 0.054 |
| fast_hot, -40 C | 27.29 | 59.60 | 69.89 | 0.178 | 0.593 | 0.080 |
| fast_hot, 85 C | 27.32 | 55.46 | 67.37 | 0.174 | 0.582 | 0.070 |

- **Wider auxiliaries need a taller cell.** The auxiliary sits between the right latch's gate contact and the control line, with about 0.4 um to spare below it, so a 0.96 um device does not fit at the old height. Fix: the cell is 0.48 um taller (6.93 um), and the auxiliaries, the control line and the vring rail move up with it. The 1.5 um latch keeps its drain contact on the spine and leaves its outer end of the cell empty, but the cell pitch stays 8 um, so that the links, stubs and shields keep the geometry whose couplings were balanced above. The stubs of both rows are longer by the added height, and the taps carry 5.1 to 6.5 fF of wiring (5.5 to 6.8 fF before), probably because each latch gate contact is half as long. The pair is 54.5 x 32.8 um.

## Sampler and clock tree

- **Memory offset through the SR latch.** Driving the NAND latch straight from the StrongARM nodes gave a memory offset above 5 mV, so a decision repeated the one before. Cause: the NAND gate capacitance follows the stored state. Fix: one buffer inverter on each latch node. The PMOS-input latch keeps them, and with alternating 0.5 mV inputs it still flips every decision at tt 85 C and at slow_cold -40 C.
- **Slow decision at slow_cold.** A standard-threshold input pair took 3.75 ns at ss, 1.62 V, -40 C. Fix: low-threshold input pair and smaller latch devices (1.35 ns).
- **StrongARM starves at low common mode.** The taps cross between about 0.3 and 0.75 V, and at slow_cold the NMOS-input StrongARM made no decision within 5 ns at a 0.6 V common mode even with 200 mV of input. At 0.40 V it made none on 5 mV within 25 ns at slow_cold -40 C, tt -40 C and fast_hot 85 C, while the bench held its inputs at vdd/2. Cause: the NMOS input pair is below threshold at the taps' crossing levels, and the converter only worked because the taps slew through that dead zone. Fix: a PMOS-input StrongARM on an inverted clock, and a sampler bench that takes 5 mV at 0.2 and 0.8 V of common mode.
- **PMOS-input latch slow at slow_cold.** The first PMOS-input cut, with standard-threshold cross-coupled pairs (PMOS 0.84/0.15, NMOS 0.42/0.15), took 2.64 ns at a 0.8 V common mode and 1.87 ns at 0.2 V (ss, 1.62 V, -40 C). Cause: with its source on dp and its body at vdd, the standard PMOS of the cross-coupled pair needs about 1.1 V there, so the latch nodes only began to rise once dp had nearly reached the supply, and the NMOS pair only regenerated from about 0.65 V. Fix: low-threshold devices in both cross-coupled pairs (1.84 ns), a 3 um tail and minimum output inverters.
- **Wide input pair slowed the rings.** A 1.2/0.35 input pair gave 1.44 ns at 0.8 V, but ring.fmin_mhz at tt -40 C fell from 20.17 to 19.55 MHz. Cause: we had sized the pair by its small-signal input capacitance at a fixed common mode (0.65 fF against 0.72 fF for the old nfet_01v8_lvt 1/0.15 pair, averaged over a clock period), while a tap swings rail to rail and sees the full gate of the pair while it is low and the tail is on. Over four full-swing edges, two in evaluation and two in reset, the pair drew 1.75 fF against the old pair's 0.98 fF. Fix: a 0.84/0.35 pair (1.22 fF) and a 0.6 um PMOS cross-coupled pair, which decide in 1.65 ns at 0.8 V and 1.02 ns at 0.2 V at slow_cold -40 C. The ring then gives 20.00 MHz at tt -40 C, 3 kHz short of the row. With the old sampler it had 0.17 MHz in hand after the tap route loads were added, so the ring's auxiliary current still has to be re-centred.
- **Common mode above 0.85 V.** At 0.86 V the decision takes 2.05 ns at slow_cold -40 C, because the input pair runs out of overdrive under the tail at 1.62 V. At slow_cold -40 C it meets 2 ns from 0 to 0.85 V (1.97 ns), and the other corners meet it from 0 to 1.0 V, so the taps must cross below 0.85 V.
- **Kick-back of the PMOS-input latch failed supply rejection.** With the PMOS-input sampler on the extracted ring pair, the psr bench at tt gave 25.9 to 27.5 dB on its three samples (3.8 to 4.5 mV input-referred), and the first cut's NMOS-input sampler on the same pair gave 34.2 to 41.2 dB. The ring periods moved by about 0.7% from one period to the next, at the beat of the ring with the clock. Cause: in reset the tail node falls to about vin + |Vth| (0.88 V at tt), and at each evaluation it jumps to vdd, which kicks both taps of every sampler by about 30 mV through the input pair (a lone sampler on 30 fF taps: ±30 mV common, against ±2 mV for the NMOS-input latch). Fix: each input also drives a dummy PMOS (0.56/0.35, two thirds of the input pair) whose source and drain are on the sampler clock, so it loses its channel as the input pair gains one. The common kick fell to about ±17 mV and the psr bench at tt gave 33.5 to 44.6 dB on the same three samples.
- **Logic clock lagged.** clk_logic trailed the sampler clocks by 78 ps behind a leaf of equal size. Fix: a leaf twice the size that takes two places on its branch (29 ps at tt). The tree for the PMOS-input samplers has three inversions to each sampler and four to the logic, whose last two stages take a leaf's place, and the logic's falling edge trails the samplers' rising edge by 19 ps at tt, 27 C.

## Benches

- **Rings started late from the balanced operating point.** In the first ring bench both rings took about 350 ns to leave the operating point after a 20 ns supply ramp, inside the first measurement window. Fix: the ring, psr and whole benches start the rings with an initial condition on tap 0; start-up itself is the start-up bench's job.
- **Slow ring had too few edges in a window.** At slow_cold a 28 MHz ring gave two rising edges in 100 ns. Fix: the ring bench measures from two rising edges upward, which a 20 MHz ring always gives in 100 ns.
- **Benches past their CPU line.** The first whole run (1.8 us) took about 30 minutes of one core and the first fast_hot ring run over 20, on a machine running other simulations. Cause: a 20 ps step cap tied the step count to the run length, and at fast_hot the ring bench's plain operating point failed and fell back to a slow transient one. Fix: a 100 ps cap, shorter runs (whole 1.65 us, ring 650 ns, start-up 1.25 us), and vcm read from the start of a short transient. In CI the whole bench now takes 9 to 12 minutes and the ring bench 2 to 3.
- **Goals on bench figures did not run.** The first CI run ended SIGNOFF FAIL because goals on whole.code_lsb, logic.failures and logic.span_word found no such figure. Cause: a goal sees only row figures (spec.ROW), one value a row. Fix: these bounds are project rows, which hold at every corner; a goal repeats the bound on the word. The buffer bench, which no row used, was not run at all; its headroom figures are now project rows too.
- **Ring-pair-alone bench kept the first cut's control.** After the buffer moved to 16 control-diode units and a mirror gain of 7.5, and the sampler to a PMOS input pair, the ring_alone bench still fed each ring from one 2/0.5 diode at 30 uA and loaded the taps with NMOS gates, so its rows judged the pair at about half its real auxiliary current (31 to 43 MHz). Fix: a diode of 16 units at 210 uA (Ictl at zero input) and a PMOS gate of the sampler's input size on every tap; the pair alone now runs at 53.5 to 56.0 MHz.
- **Rings fell below range with the layout's loads.** With every link at an equal 4 fF and an 8 fF route from each tap to its sampler (the node-capacitance budget before drawing), the ring bench gave 14.6 MHz at -full scale at slow_cold (-40 C) and 62 MHz over range at fast_hot. Cause: about 10 fF more on nodes of about 25 fF. Fix: the auxiliary current is re-centred on the budgeted load by scaling Ictl.
- **Supply steps at +0.1 V gave 27 dB.** In a trial of the psr bench at tt with the steps repeated at +0.1 V, the input-referred error grew from 0.3 mV at zero input to 3.9 mV (27.2 dB, first mismatch sample). Cause: at a fixed control current each ring's frequency falls as its rail-to-rail swing grows with vdd, by about 5% for 90 mV, so the supply scales the converter's gain (a ratiometric gain, as an ADC referred to its supply has) and the error grows with the input, about x times 90 mV / vdd at an input x. Not fixed in this cut: the psr bench repeats its steps at +20 mV, twice the lock band that the plan estimates for interleaved rings, where the gain term is about 1 mV, and the ratiometric gain is stated as such. A supply-independent gain needs either a swing that does not follow vdd or a ratio of the two rings' counts in the logic, which is an architecture change.
- **Whole-circuit runs hung in d_cosim.** After the logic gained its test outputs, a 0.3 us run of the whole deck had not finished after 13 minutes, and a cut-down deck with only the co-simulated logic and a clock hung as well, its main thread spinning in ngspice's Icarus shim while the Verilog thread waited. Cause, as far as read: the shim compares each output port's bits in 32-bit words, so a 36-bit output port cannot be handled, and runs whose outputs were unknown at time 0 also hung; which of the two set each hang was not separated. Fix: the test outputs are a port of their own, and both ports are held at 0 until reset is released. The same cut-down deck then ran 200 ns in under a second, and the agreement bench's five 2.1 us runs finished in CI.
- **Slow ring gave too few edges at +20 mV.** The psr bench's 100 ns windows held only two rising edges of a 21 MHz ring, and the measurement asked for three. Fix: two edges are enough for an interpolated period, as in the ring bench.
- **A post read windows that had moved.** A deadband run made while its windows were being shortened printed 11.97 mV, because its post read the new windows on the old deck's waveform; the same waveform read with its own windows gave 0.71 mV. Fix: a deck and the windows in its post change in one commit.

- **CI past its time with the ring supply.** The CI run of commit cbc84b7 had run 79 minutes on this 8-core machine, its planted faults still to come, against the 80 that a CI run may take here, and the landing's run took 92 minutes on the submitting machine. Cause: the psr bench grew to 3.27 us for its settled windows, nine runs of 15 to 20 CPU-minutes on a full machine, and the model bench runs twelve times with its planted fault. Fix: KLU as the linear solver in every deck on the core (benches/common/harness.spice): the psr run at tt, sample 1 took 6.1 minutes in place of 8.2 with its rejection within 0.002 dB, and the whole run at tt gave the same word (556). The supply segments then grew from 320 to 340 ns (below), which costs 4% of that saving.
- **psr windows opened before the rail had settled.** In the 20-sample run at tt (commit 0b31add) vring settled within 0.5 mV 219 to 224 ns after each step, and a window of a 320 ns segment opens 220 ns after it, so the smallest margin ran from -4.2 to +1.3 ns (and -2.5 ns at slow_cold in the CI run of cbc84b7). Fix: supply segments of 340 ns; the psr run at slow_cold then gives 12 to 20 ns of margin over its three samples. The CI run of commit 8717637 then showed the same at two segments without a supply step: at fast_hot, sample 2 the rail settled 220 ns into the first segment (start-up, 320 ns) and 226 ns after the input step to +0.36 V (330 ns), margins of -0.5 and 4 ns. Fix: 340 and 350 ns for those two.

## Model

The figures below come from the model bench (`signoff sim signoff/heltock.toml model --corner CORNER -j 1`), whose coefficients are taken from its own runs of the extracted ring pair with the schematic buffer, samplers and clock tree. The jitter κ in them is a .noise estimate from one biased delay cell.

- **SNDR under 50 dB at slow_cold.** With the first input buffer the model gave 45.1 and 45.6 dB at slow_cold (samples 1 and 2), against 52.6 and 52.5 dB at tt and 53.3 and 53.0 dB at fast_hot. Cause: the tuning curves compress toward full scale, most of all at slow_cold, where ring_p's frequency rises by 5.5 MHz over the lowest 0.133 V step and by 3.0 MHz over the highest (sample 1). The cubic terms of the two rings (-19.2 and +17.8 MHz/V³ against slopes of 38.6 and -38.0 MHz/V) add in fp - fn, and HD3 is -45.6 dBc, although the sinc² takes 5.5 dB more off 898 kHz than off the tone. With the errors added one at a time (slow_cold, sample 1), quantisation alone gives 66.3 dB, the word's rounding 61.7 dB, the fitted curves 45.2 dB, the threshold errors 45.2 dB and the jitter (κ 3.1e-8 √s, a .noise estimate) 45.1 dB. A fifth-order fit of fp - fn through the same seven levels gives HD3 of -45.8 and -46.6 dBc, so the cubic form of the model does not set it. At tt the curves alone leave 53.0 dB (HD3 -53.8 dBc), which is also why the 56 dB stretch row is missed at every corner. The samplers' offsets (rms 19 to 31 mV over the six runs) become 5 to 9 ps rms at the taps' 3.4 to 3.9 V/ns, against 40 to 157 ps rms of crossing-time error, and all threshold errors together move the SNDR by 0.1 dB or less. The input buffer's mirror output was in triode at +full scale there; its fix (Input buffer, above) gives 51.7 and 52.4 dB at slow_cold with the same bench.
- **Delay cell latched in the noise run.** The first noise deck swept both inputs of one delay cell together for the level where the output equals the input. In a first run by hand at tt, sample 1, with the control line at 1.1 V, the outputs were 0.75 V apart at that level, so .noise would have seen a latched cell. Cause: the cell's gain near its switching point is above ten, and one sample's mismatch tips it. Fix: the deck trims a differential offset at the inputs until the outputs balance (-32 mV at tt, sample 1) and then sets the common level where output equals input, four times in turn, and stops with an error if the outputs end more than 10 mV apart.
- **Runs by hand drew other mismatch.** A copy of a model run's noise deck, run by hand in its own folder, trimmed the cell to -64 mV where the bench had found -32 mV. Cause: signoff runs ngspice with a .spiceinit of its own (ngbehavior=hsa among other settings), and the mismatch draws differ without it. Fix: a run by hand sets SPICE_USERINIT_DIR to the spice folder of the signoff output (build/signoff_model_tt/spice, for example).
- **Settling after input steps.** In a first sweep by hand at tt, sample 1, with 40 ns of settling in 150 ns segments, the frequency read one ring period at a time was still 0.15 to 0.45 MHz from its final value 40 ns after some input steps and about 50 kHz from it after 70 ns. Cause: a tail of about 25 ns after each input step, which we have not traced to a node. Fix: 60 ns of settling and 100 ns windows, which hold two periods of a 20 MHz ring. Seven levels and two supply steps keep the sweep at 1.44 µs.
- **Supply slope from one step.** A sweep with only the upward supply step, 160 ns shorter, gave ring_n a kdd of 3.07 MHz/V at tt, sample 2, where both steps give 3.9 to 4.3 MHz/V at tt, and moved that sample's ripple figure from -100.6 to -86.5 dBFS. Cause: a 100 ns window reads a ring's frequency to about 30 to 50 kHz (the samplers' kick-back beat, as in the psr bench), which is 0.5 MHz/V over a 90 mV step. Fix: both steps, as in the psr bench.
- **Model run over its CPU budget.** The first complete model run at tt took 10.3 CPU-minutes for its two samples, against 4 for each run in the plan: the sweep about 3.9 minutes, the offset ramp 57 s and the noise deck 34 s. Fix: each trim and level sweep of the noise deck is five times narrower than the one before (4 s), and the offset ramp runs with a 500 ps time step, which moved two of the 22 offsets of tt, sample 1, by one ramp step (29 s). A 200 ps step in the sweep saved a quarter of its time but, at tt, sample 1, raised ring_p's fit residual from 13 to 41 kHz and moved ring_n's cubic coefficient by 14%, while a 50 ps step moved both cubic coefficients by 1% or less, so the sweep keeps 100 ps. A model run now takes 4.7 to 5.4 CPU-minutes, two samples in turn on a machine shared with other simulations, and the bench's limit is 15 minutes.
- **Ripple read from the words.** The first ripple figure came from the 12-bit words: -123.3 dBFS at tt, sample 1, where the sinc² output before rounding gives -102.0 dBFS with the jitter off. Cause: the component is about 0.005 LSB, and the rounding of an almost constant word decides what is left of it. Fix: ripple_dbfs is read from the sinc² output before rounding, and the words' own figure is printed as ripple_word_dbfs. Note that bin 2047 also holds jitter and quantisation noise (-105.5 dBFS at tt, sample 1, without ripple), and that the two rings' supply slopes differ by less than the sweep resolves, so ripple_dbfs (-95.8 to -105.3 dBFS over the six runs) is an upper bound.
- **Slow ring left a window without a period.** Under the planted fault ring_control_width, ring_n ran at 19.5 MHz at +0.4 V (tt, sample 1), boundary 0 crossed once in the last window, and the bench stopped without a figure, which a fault check does not count as a catch. Fix: a window that holds no whole period of boundary 0 is left out of the boundary timing, and a window's frequency needs two crossings of four boundaries, not eleven.

## Ring supply

The rings and their control diodes run from vring, about 1.44 V, made by ring_supply from vdd. The reference is a current-mode bandgap of the kit's PNP (one unit against eight separate units): an amplifier holds the two emitter nodes equal, so each branch carries delta VBE over 25 kOhm plus VBE over 264 kOhm, and a copy of twice that current in 104 kOhm gives vref, about 0.98 V. Its sources are long lvt devices (10/10) without cascodes. The error amplifier compares vref with a divider of vring (1.48 to 1) and works for any vring from 0 V. Its output has a lead-lag network (17.5 kOhm and 5 pF, zero near 2 MHz) whose capacitor returns to a diode copy of the drive transistor, which follows vdd. The pass gate is the gate of an lvt diode from vdd, a tenth of the 1200/0.5 lvt pass device, so it is a low impedance that follows vdd, and the amplifier sets the diode's current through an lvt PMOS and an NMOS mirror of 16. The decoupling is one nfet of 20/10 with m = 58, 92 pF read from the impedance at 200 MHz. What the move to vring changed in the rings and the buffer is under Input buffer, Ring pair and Layout.

The supply bench (benches/supply.sp) runs the regulator on the buffer and the extracted ring pair with the sampler gates and routes on the taps. The load is 0.70 to 0.79 mA at zero input and 0.56 to 0.70 mA with one pin over range, so the over-range case is the lighter one.

- **Bandgap sources could not reach their current.** With regular pfet sources (threshold near 1 V) the reference amplifier's output sat at its floor and vring came up at 1.12 V at tt. Fix: lvt sources.
- **Reference offset from mismatch.** A first core whose amplifier sensed taps of a resistor string above the emitters (pair 4/1, load 2/2, sources 4/2) put vring at 1.53 to 1.57 V with the kit's mismatch (psr deck, tt, sample 1), because the amplifier's offset reached vref about 11 times. In the current-mode core the offset reaches vref about four times (the ratio of the output resistor to the delta-VBE resistor). With a pair of 64 um2 and sources of 25 um2, twelve mismatch draws of the regulator alone at tt spread vring by 2% rms; sources of 100 um2 gave 1% rms (1.41 to 1.46 V). Note that m = 8 on the kit's PNP is one mismatch draw for all eight, so the eight units are separate instances.
- **Cascodes in triode moved the reference with vdd.** Cascoded sources biased from a narrow diode left 0.04 to 0.06 V across the cascodes at 1.62 V, and the reference moved 1 to 2 mV at DC and settled over about 1 us after a 90 mV step, which set the settling of vring. Fix: long sources (l = 10) without cascodes. The DC sweep of the regulator alone then gives vref within 0.5 mV and vring within 1 mV for 90 mV at every corner.
- **Slow and overshooting reference start.** After a 10 ns ramp the first start-up paths either left pg near vdd for hundreds of nanoseconds (a weak pull-up on the start node, an nfet switch with its source near 0.8 V) or pulled pg far past its working point, so that vref overshot to 1.3 to 1.5 V and vring followed to 1.58 V. Causes: the gate charge of the long sources on pg; the emitter nodes, held back by the amplifier's input gates, lag the core's current by about 70 ns, so the amplifier keeps pulling pg down after the core already carries its current; and the amplifier's mirror had no current while its tail was off. Fix: a copy of a source detects the core's current directly and stops a 30 uA pull on pg at a threshold (2 uA at first, 3.3 uA after the entry below); the amplifier's main tail comes on about 60 ns later through a slow inverter, and a 2.5 uA tail keeps its mirror biased. Until the reference starts, the same signal holds the pass gate down, so vring rises with vdd and the rings start while the reference settles.
- **Reference held in a low-current state.** In the 20-sample psr run at tt (`make mismatch`, commit cbc84b7), sample 20 began with vref at 0.40 V, both emitter nodes at 0.50 V and vring near 0.4 V, and stayed there until the supply step at 1.03 us lifted it; its supply rejection at zero input read 1.9 dB. Cause: with the PNPs barely conducting, both branches are the same 264 kOhm resistor, so the amplifier balances them at any low current, and at about 1.9 uA the start-up detector's 2 uA threshold already counted the core as running. Fix: a 3.3 uA threshold, above that state and three quarters of the core's current at its lowest corner; the same sample's operating point then starts at vref 0.954 V and vring 1.41 V. The CI run of cbc84b7 met the same state in the model bench at tt, sample 1 (vring 0.84 V at the start of its sweep, falling to 0.28 V, so the sweep's first window held no crossings and the run gave no SNDR).
- **Low loop gain over range at fast_hot, sample 2 (open).** In the CI run of commit 8717637 the supply bench's over-range loop gain at fast_hot, sample 2 started at 24.6 against 120 in sample 1, and crossed at 4.4 MHz with 95 degrees, where the other samples cross near 5.6 MHz with 55 degrees; its over-range operating point converged only through ngspice's transient fallback. A hand rerun of that operating point has vref 0.939 V, vring 1.404 V, the start-up signal low and ctrln at 1.33 V (the ring nearly off), so the point is a working one, and the error amplifier's output at 1.49 V against 1.43 V at zero input. The cause of the lower gain is not found yet; signoff/pending lists it.
- **Lead-lag capacitor to vdd slewed at start-up.** With the lag capacitor on vdd, the error amplifier's 10 uA tail needed about 450 ns to bring the drive node down to its working level. Fix: the capacitor returns to a diode copy of the drive transistor, so it starts charged near that level and keeps following vdd.
- **Lead-lag zero too low.** With 23 pF in the lead-lag (zero near 0.4 MHz) vring was still 10 to 13 mV off 300 to 400 ns after a load step at tt. Fix: 5 pF, zero near 2 MHz; the margin stayed above 55 degrees once the pass gate's diode took a tenth of the pass device's width (gate pole near 40 MHz), where a twentieth gave 42 degrees.
- **A filter on one tap of the first bandgap.** An RC on vref alone made vref wander from 1.04 to 1.65 V. Cause: above the filter's corner the loaded tap had the lower impedance, so the core's feedback turned positive. The current-mode core has no filter.
- **Load step back from over range.** Returning from one pin over range to zero input, the buffer's vcm is pulled to about 1.1 V by the gate charge of its input devices and takes about 250 ns to come back, so a load step made that way read the buffer and not the regulator. Fix: the supply bench steps a bench current source of 0.3 mA on the regulator's output with the rings at zero input; the over-range load is kept for the second loop gain.
- **Start-up from a 10 ns ramp settles late.** The rings oscillate at full swing about 60 ns after the ramp, on the start-up path's rail, but vring overshoots to about 1.57 V and settles within 2 mV only about 600 ns after the ramp (slow_cold, -40 C). The startup_fast run is therefore long enough for vring to settle before the post reads it.

The first cuts below were run on development copies, with the regulator alone or an earlier topology, and still explain parts of the design.

- **Regulator amplifier load too small.** A PMOS mirror load of 4/2 needed Vsg = 1.48 V, so the amplifier's output sat low. Fix: a wider lvt load.
- **Tail copies in triode.** With the amplifier's inputs at VBE (0.74 V) its l = 4 tail copies sat at 0.18 V against the 0.35 V they need. Fix: the inputs sense taps 0.25 V above the emitter nodes of the bandgap core.
- **Standard PMOS pass device could not be driven.** Its threshold is about 1.0 V and the amplifier's output cannot go below about 0.45 V, so it failed at 1.62 V. Fix: an lvt pass device (800/1).
- **Kit model error at ss.** A pfet of 0.42/20 falls in a bin with a negative Pclm, and ngspice stops. Fix: l = 8.
- **Decoupling capacitor a sixtieth of its size.** The decoupling device was written as one 20/10 nfet with mult=58, and the regulator's first AC and transient figures were taken with it. A second pass device written with mult=2 changed no figure, while the same device as a second instance did, so this ngspice ignores mult on the kit's devices and the rail had about 1.7 pF, not 100 pF. Fix: m = 58 on the kit's instance (one mismatch draw, harmless for a capacitor), and the supply bench reads 92 pF from the impedance at 200 MHz.
- **Regulator relaxed at start-up.** After a 10 ns ramp to 1.8 V (tt, regulator alone with a 1 mA load), the start-up pulled the pass gate down, vring overshot to 1.75 V, the amplifier then shut the pass device, and vring fell through about 1.0 V, where the amplifier's input pair and tail stop working, and on to 0 V. The start-up caught it only 100 ns later, because its sense node recovered through 1 uA, and at ss -40 C, 1.62 V, vring was still at 0.21 V after 400 ns. Cause: the error reaches the amplifier through the bandgap core, which passes about 1/20 of a vring error, so the amplifier slews slowly against the pass gate and its zero capacitor (about 17 pF), and it dies below about 1.0 V. With a detector of two lvt thresholds, two inverters to the pull-down and an 80 uA tail, the collapse no longer occurred at tt, ss -40 C and ff 85 C, but vring still overshot to 1.6 to 1.9 V and took up to 600 ns to settle at ss -40 C, and the tail's phase margin fell to 36 to 47 degrees at ff. Not fixed in that cut; the design's error amplifier compares a divider of vring with the reference directly and works from 0 V (above).
- **Supply steps kick vring.** With the regulator alone (1 mA load, 3 pF of ring load, 1.7 pF of decoupling), a 90 mV step with 1 ns edges kicked vring by 44 mV at tt and 66 mV at ss -40 C, 1.62 V, and the mean over 50 to 150 ns after the step was still 6 to 23 mV away, against the 4 mV that the planned vring shift row allows. Cause: the pass gate follows vdd, but the pass device's output conductance (gm/gds about 19, and far less in triode at 1.62 V) turns the step into a current step on a small capacitance, faster than the loop (1 to 5 MHz) corrects it. Not fixed in that cut; the design's 92 pF and its pass gate, a diode to vdd, bring the kick to 15 to 20 mV (above).

## Closed-loop mode

- **No bin for a long DAC unit.** nfet_01v8 at l = 25 has no model bin. Fix: l = 20, then two devices stacked a unit.
- **DAC noise above the budget.** The first unit gave 2.67 pA/sqrt(Hz) of differential current noise at 1 MHz, its channel noise with an effective gamma near 2. Fix: two stacked devices at about 0.3 V of overdrive, 1.85 pA/sqrt(Hz).
- **Cascode node dipped on every switching.** The XNOR fell one inverter delay before the XOR rose, so both switches of a unit were briefly off and the cascode node fell 0.15 V. Fix: longer pull-downs and pass gates that match the input inverters' delay; the dip is 0.06 V.
- **Settle switch off at slow_cold.** A standard-threshold PMOS at 0.74 V gave 5.9 kOhm. Fix: an lvt transmission gate of W = 10 (417 Ohm at slow_cold).
- **Leak pole over 0.3 MHz at fast_hot.** With 22 pF a side it read 0.324 MHz. Fix: 26 pF (m = 13 on the kit's MIM capacitor), 0.274 MHz at fast_hot; the zero falls to about 0.28 of the crossing.
- **One pair cannot give both Kv and the limit.** A degenerated pair is linear over about 2nUt (70 mV) while 480 MHz/V with a ±10 MHz limit needs about 21 mV, and the first tt run gave Kv 252 MHz/V, f0 39.5 MHz and a ±7.7 MHz limit. Fix: a gain stage of about 5 into an lvt limiting pair with a 60 µA tail, and 16 × 10 µA of centre current (Kv 521 MHz/V, ±10.5 MHz at tt).
- **Limiting pair short of headroom at slow_cold.** It kept 0.129 V. Fix: 20 kOhm loads and more degeneration in the gain stage, limiting pair at l = 0.25 (0.180 V).
- **loop_gm's lag at the crossing.** With an l = 0.5 limiting pair and 0.35 pF holding capacitors, v1 to the control lines lagged 12.3 degrees at 12 MHz. Fix: l = 0.25 and 0.14 pF (8.0 to 8.7 degrees over the corners).
- **Retiming edge too late.** A chain of l = 2 inverters put the registers' edge 5.95 ns after sampling. Fix: l = 1.35, 3.17 ns at tt.
- **d_cosim stopped the closed-loop runs.** The start-up run with heltock_cl_dsp in d_cosim (Icarus) ended with "time reversal in Icarus Shim VPI" at 1.28 and 1.88 µs, errors that void a run. Not fixed: the transistor runs hold settle low and the logic is judged by the model with its copy.
- **The loop does not acquire after the supply ramp without settle.** During the 1 µs ramp the DAC holds one state, v1 charges to about 0.18 V and, once the rings run, they beat at loop_gm's limit (start-up run at tt, settle held low). This is the over-range case that settle ends in the logic; it is open while the logic is not co-simulated.
- **No lock at +0.36 V from the operating point.** In the CI run of d95e8e8 the five DC runs start with v1 at zero and the rings kicked. At -0.36 to +0.18 V the loop locked within the first 0.2 µs. At +0.36 V, whose lock point (count 8.8) lies near loop_gm's limit, the rings beat for the whole run (mean count 5.59). Cause not confirmed: it is the over-range beat, which settle would end, starting from an operating point far from the lock. Not fixed; start the capacitors nearer the lock, or co-simulate the logic.
