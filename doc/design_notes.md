# Design notes

Each entry is a failure met while designing, its cause and its fix.

## Logic

- **Word saturated inside the input range.** With the plan's word gain of 1/16, the logic testbench's widest-span case (rings at 85 and 20 MHz, 14.3 counts a sample) read 2047 where 2234 was due, so every input above about 0.366 V gave the same word. Cause: the gain was set for the typical span only, and the rows allow a wider one. Fix: the sinc2 output is scaled by 7/128, which gives 1955 LSB at the widest span; the testbench keeps the case and the project row logic_span bounds logic.span_word.
- **Phase decode assumed inverting stages.** The plan's decoder inverted alternate taps, but our delay cell does not invert (outp follows inp) and the ring takes its one inversion at a crossed wrap. Cause: the cell's polarity was fixed after the plan was written. Fix: the decoder reads the 11 taps as a circular thermometer code directly; the testbench builds its tap patterns the same way.

## Input buffer

- **Ictl spread over corners with a fixed vcm.** With vcm from ibias in a poly resistor, Ictl at zero input ran from 17 uA (fast_hot) to 41 uA (slow_cold), and at slow_cold and +full scale it was capped near 51 uA because the mirror output had only 0.14 V left. Cause: the follower's Vsg and the NMOS diode's Vgs move differently over process and temperature, and the control diode needs about 1.16 V at slow_cold. Fix: vcm comes from a quarter-scale replica of one side, so zero input gives Ictl = Ics/2 at every corner (28.5 to 30.3 uA); the resistor is split into the transfer resistor and mirror degeneration. Note that vcm now moves from 0.32 V (slow_cold) to 0.61 V (fast_hot).
- **Follower-pair offset too high.** The first sizing gave sigma(Vos) = 2.08 mV. Cause: resistor and Ics mismatch, and a plain NMOS mirror whose offset appears four times larger at the input. Fix: wider resistors (w = 5.73), Ics of 150/5, degenerated mirrors; 1.17 mV at tt from 30 fixed-seed samples.
- **Control diode sets a 4% ring-to-ring current mismatch.** The interface diode (w = 2, l = 0.5) and the small auxiliary devices have sigma(Vth) near 11 mV, which is about 16 mV input-referred between the rings. Cause: device area fixed by the interface. Fix: the diode is 16 separate auxiliary units (w = 0.48, l = 0.5) a side, 3.84 um2, which halves its sigma(Vth) to 5.6 mV. The count is not what limits supply rejection (see below); 16 units bring the diode's threshold spread close to that of the mean of a ring's 22 auxiliaries (4.7 mV) at an analog power that stays under the limit.
- **Rings too slow on the budgeted node load.** With 4 fF on every link and 8 fF on every tap route the rings ran at 14.6 MHz (slow_cold, -40 C) at -full scale. Fix: the mirror output has a gain of 6.8 (xmop and xmon 6.8 times xmdp's width, xrop and xron 1/6.8 of xrdp's length) into the 16 diode units, so every auxiliary carries 6.8/16 of the R1 current in place of 0.24 of it, 1.77 times as much. This gain is the single knob for the ring current; the front end and the Ics bound scale with it only through the mirror. The ring bench now gives 25.0 to 57.5 MHz at slow_cold (-40 C), 28.6 to 63.6 MHz at tt (-40 C) and 31.8 to 69.3 MHz at fast_hot (-40 C), with at most 81.6 MHz over range (fast_hot, -40 C) and 79.5 MHz at ff, 1.62 V, -40 C. Analog power in the whole bench at tt is 1.95 mW, up from 1.10 mW. The mirror devices went from l = 8 to l = 2 with the same W/L, which cuts their channel charge and keeps the gate area on dp (190 um2) under its old 770 um2 despite the gain.
- **Supply rejection at three sigma was set by the auxiliaries and the sampling clock.** Runs of the psr deck at tt with a fixed threshold offset on one group of one ring (first cut, Kdiff 55 MHz/V) gave these input-referred errors: all 22 auxiliaries 10 mV, 1.72 mV; control diode 20 mV, 0.85 mV; all 22 NMOS inputs 10 mV, 1.36 mV; all latch devices 10 mV, 0.73 mV; follower 5 mV, 1.12 mV. Scaled to each group's sigma, the auxiliaries lead (about 0.8 mV for each ring), then the diode, the NMOS inputs, the follower offset and the latch. With the sampler clock stopped the same auxiliary and follower offsets gave 0.49 and 0.17 mV, so most of the error is the samplers' kick-back, which moves each ring period by about 0.3% at the beat with the 100 MHz clock; a 100 ns window holds only three to five periods, and any ring-to-ring difference makes the two rings read that beat differently. A 1 pF capacitor on each control line left the auxiliary case at 1.66 mV, so the kick-back acts on the taps, not through the control lines. With the kit's own mismatch on one group at a time on the re-centred design, the auxiliaries alone gave 1.27 and 1.05 mV (seeds 1 and 2) and the 16 diode units alone 0.55 and 0.87 mV. Over 20 fixed-seed samples at tt (`make mismatch`) the re-centred design gives 0.05 to 1.67 mV (34.6 to 65.6 dB), with a mean of 0.59 mV, a standard deviation of 0.40 mV and an rms of 0.71 mV, inside the 0.95 mV target for sigma. The higher ring current raised Kdiff from 55 to 83 MHz/V, which divides every such error. The single-group runs do not add up to the full samples (seed 1 reads 0.63 mV with every group mismatched and 1.27 mV with the auxiliaries alone), which fits a window error that depends on the rings' relative phase more than on the size of the mismatch. The auxiliary area belongs to the ring cell, and longer psr windows or a sampler with less kick-back would cut the window error further.
- **Bench monitors loaded the supply.** The first power figure was 27 uA too high because the Ictl monitors drew from the block's supply. Fix: the monitors have their own supply.

## Ring pair

- **Rings far too fast.** The first cell (latch 0.55/0.35, auxiliary w = 1) ran at 158 to 263 MHz. Cause: the strong latch, not the control current, set the speed. Fix: a weak long latch (0.42/3) and small auxiliary devices.
- **Three-edge mode.** With a latch length of 4 um one ring stayed in a three-edge mode for 500 ns after a 20 ns ramp. Fix: latch length 3 um; rings started in three- and five-edge states fall back to the fundamental within one period.
- **Full circuit 20% faster than the block bench.** With the real buffer and samplers the first cut reached 87.8 MHz at full scale and 103 MHz over range at fast_hot, -40 C (rows 85 and 100 MHz). Cause: the block bench loaded each tap with a plain NMOS gate, which is heavier than the StrongARM input while its tail is off, and Ictl over range is higher at -40 C. Fix: auxiliary width from 0.55 to 0.48 um.

## Sampler and clock tree

- **Memory offset through the SR latch.** Driving the NAND latch straight from the StrongARM nodes gave a memory offset above 5 mV, so a decision repeated the one before. Cause: the NAND gate capacitance follows the stored state. Fix: one buffer inverter on each latch node.
- **Slow decision at slow_cold.** A standard-threshold input pair took 3.75 ns at ss, 1.62 V, -40 C. Fix: low-threshold input pair and smaller latch devices (1.35 ns).
- **StrongARM starves at low common mode.** The taps cross near 0.6 to 0.8 V, and at slow_cold the StrongARM makes no decision within 5 ns at a 0.6 V common mode even with 200 mV of input. A double-tail latch decided there, but the specification asks for StrongARM latches, so we keep the StrongARM. The effect is a bubble on a tap close to its crossing, which the count-of-ones decoder absorbs; the whole bench at each corner measures the result. Not fixed: a PMOS-input StrongARM or a higher tap crossing level would remove it.
- **Logic clock lagged.** clk_logic trailed the sampler clocks by 78 ps behind a leaf of equal size. Fix: a leaf twice the size that takes two places on its branch (29 ps at tt).

## Benches

- **Rings started late from the balanced operating point.** In the first ring bench both rings took about 350 ns to leave the operating point after a 20 ns supply ramp, inside the first measurement window. Fix: the ring, psr and whole benches start the rings with an initial condition on tap 0; start-up itself is the start-up bench's job.
- **Slow ring had too few edges in a window.** At slow_cold a 28 MHz ring gave two rising edges in 100 ns. Fix: the ring bench measures from two rising edges upward, which a 20 MHz ring always gives in 100 ns.
- **Benches past their CPU line.** The first whole run (1.8 us) took about 30 minutes of one core and the first fast_hot ring run over 20, on a machine running other simulations. Cause: a 20 ps step cap tied the step count to the run length, and at fast_hot the ring bench's plain operating point failed and fell back to a slow transient one. Fix: a 100 ps cap, shorter runs (whole 1.65 us, ring 650 ns, start-up 1.25 us), and vcm read from the start of a short transient. In CI the whole bench now takes 9 to 12 minutes and the ring bench 2 to 3.
- **Goals on bench figures did not run.** The first CI run ended SIGNOFF FAIL because goals on whole.code_lsb, logic.failures and logic.span_word found no such figure. Cause: a goal sees only row figures (spec.ROW), one value a row. Fix: these bounds are project rows, which hold at every corner; a goal repeats the bound on the word. The buffer bench, which no row used, was not run at all; its headroom figures are now project rows too.
