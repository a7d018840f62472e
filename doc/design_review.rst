Design review
=============

The plan was reviewed before design work by reading it against the
specification, with hand calculations and the kit's model files; nothing was
simulated in the review. A second reading of the plan added the last case.
Each row is a failing case that the review showed, the fix now in the design,
and the test or run that covers it. Every test and row named below as covering a case ran in the
CI run of commit a2e161e (`bash .ci/run` on a fresh clone), and the runs
outside CI are the ones recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Auxiliary PMOS gates driven from vin plus the follower's Vsg. At
       slow_cold both rings sit at their floor (overdrive -0.13 V to
       -0.53 V); at fast_hot a ring reaches about 108 MHz at zero input.
     - Serious
     - The buffer works in current. Each follower drives a poly resistor,
       an NMOS mirror copies that current into a diode-connected PMOS at vdd,
       and its gate is the control line.
     - Buffer bench at every corner, with project rows buffer_overdrive
       (at least 0.15 V) and buffer_headroom (at least 0.1 V); rows
       ring_fmin and ring_fmax; row sndr (model bench, three corners, two
       mismatch samples).
   * - Supply rejection did not close: with a ground-referenced gate a
       90 mV step moves each ring by 9 MHz or more, and a follower offset on
       the curved tuning adds 5 to 21 mV input-referred at slow_cold.
     - Serious
     - Current-mode control removes the gate-drive term. Budget of 3 MHz
       common shift and 5% ring-to-ring mismatch of that shift; followers
       sized for 2 mV sigma offset.
     - Row supply_rejection (psr bench, three corners, three mismatch
       samples), which also prints the common shift and the mismatch.
   * - Ring range followed the supply one for one, 12 to 52 MHz at 1.62 V
       and 48 to 88 MHz at 1.98 V.
     - Serious
     - As for the first case.
     - Rows ring_fmin and ring_fmax at every corner and both temperature
       ends.
   * - An input beyond full scale drives a ring to 100 MHz, where the
       modulo-22 difference wraps and a positive overload reads near -600 LSB.
     - Serious
     - Ictl can never exceed the follower's current source, which bounds
       the ring speed for any pin voltage. The logic flags a difference above
       20 counts as overload and saturates the word.
     - Row ring_overrange (one pin at vdd, the other at 0 V, both
       temperature ends); over-range cases of the logic testbench.
   * - The first CI estimate (36 minutes) left out the fault tail and the
       active start-up ramp.
     - Serious
     - Bench CPU budgets in the plan's table, a bench past its line is cut
       back.
     - CPU minutes of each bench in the README's run table.
   * - The supply-rejection bench resolved only 227 kHz with fresh
       operating points, against 285 kHz for 30 dB.
     - Minor
     - One transient a sample with the rings running, 1 ns supply edges,
       50 ns settling and interpolated tap-0 crossings over 100 ns.
     - psr bench.
   * - Clearing the previous phase at reset puts a false difference of up to
       21 counts into a valid word (up to 64 LSB).
     - Minor
     - The previous phase is loaded from the first sample after reset, and
       the first two words are marked invalid.
     - Reset case of the logic testbench (the first valid word against the
       expected word); the cocotb bench's reset case, which compares every
       output after reset with the model's copy of the logic (row
       logic_bench).
   * - A PMOS diode cannot take a bias current pushed into the pin.
     - Minor
     - The bench sources 20 uA into an NMOS diode, with an NMOS-to-PMOS
       turnaround.
     - Project row buffer_headroom.
   * - The function row passes when both rings sit at their floor, because
       the word and its edge-count prediction are both near 0.
     - Minor
     - The whole bench also prints the word at +0.2 V.
     - Project row function_word (whole.code_lsb from 300 to 1000 LSB at
       every corner) and a goal on it.
   * - The word clips inside the input range at a corner that meets every
       row. Rings at 85 and 20 MHz give 14.3 counts a sample, which is 2234 LSB
       with a gain of 1/16, above the 12-bit limit of 2047.
     - Serious
     - The sinc2 output is scaled by 7/128. The widest span then gives
       1955 LSB, and rounding noise rises by 1.2 dB.
     - Widest-span cases of the logic testbench and the project row
       logic_span (logic.span_word at most 2046).

First cut and revised plan
--------------------------

The first cut was reviewed by reading its netlists, benches and CI
waveforms, and by running its own decks under changed conditions (the
sampler at 0.40 and 0.55 V of common mode, the ring deck at sf, fs and at ff
with 1.62 V and -40 C, the start-up deck with a 10 ns ramp). The revised plan
was then read against the first cut for faults between the blocks, by hand
estimates only.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sampler bench held its inputs at vdd/2, but the taps cross at
       0.3 to 0.75 V. There the NMOS-input StrongARM made no decision on
       5 mV within 25 ns at slow_cold, tt and fast_hot.
     - Serious
     - PMOS-input StrongARM, which decides within 2 ns from 0 to 0.85 V of
       common mode at every corner, with a dummy on each input against the
       tail's kick-back.
     - Ring bench prints the lowest and highest crossing level of the 22
       taps, bounded by project rows ring_crossing_low (0.1 V) and
       ring_crossing_high (0.8 V); the sampler bench takes its 5 mV input at
       0.1 and 0.8 V (row sampler_delay).
   * - Tap 0, on the 6 fF wrap wire, crossed 0.2 to 0.3 V higher than the
       other taps, a fixed phase error.
     - Serious
     - Every link carries the same load in the schematic; the layout folds
       each ring so that its wrap is no longer than its other links.
     - Project row ring_crossing_spread (mean crossing levels within a ring
       at most 0.05 V apart), on the extracted pair. Open at 0.064 V, listed
       in signoff/pending.
   * - Supply rejection held at two sigma (worst of nine samples 31.9 dB).
     - Serious
     - Runs with one device group mismatched at a time named the 22
       auxiliaries of each ring as the largest group; the control diode is 16
       unit devices, and the samplers' kick-back, which set a floor under the
       measured error, is compensated. The three-sigma target is still missed
       (rms 1.28 mV against 0.95 mV over 20 samples).
     - Row supply_rejection (three corners, three samples) and the 20-sample
       run of `make mismatch` at tt, recorded in the README; the target
       stands in signoff/pending.
   * - After a 10 ns supply ramp the bias took about 400 ns to come up, the
       rings met the start-up definition only after 245 to 290 ns, and ctrlp
       rose 0.9 V above vdd.
     - Serious
     - Short devices on pbias (0.7 pF in place of 17 pF), so that ibias
       charges it within tens of nanoseconds. The control lines were lifted by
       the mirror output's channel charge; the mirror is now short and a
       1.4 pF NMOS capacitor holds each line below vdd while its diode is off.
     - Project row startup_fast (10 ns ramp, same definition and bound as
       the row startup).
   * - The sampler bench included the cell library by a machine path.
     - Minor
     - The hand-written D-pin load of benches/common.
     - CI on a fresh clone.
   * - The function rows rest on one word a corner.
     - Minor
     - None in the whole bench, whose length the CPU budget sets.
     - Row model_agreement (agreement bench, five DC inputs on the whole
       circuit, each over about 160 clocks, against the model).
   * - Over range was thinnest at ff, 1.62 V, -40 C.
     - Minor
     - None needed beyond the re-centring below.
     - `make crossings`, recorded in the README.
   * - A PMOS-input StrongARM resets its nodes low, which through two
       inverters forces q = qb = 1 in every reset, and evaluates on the
       logic's capture edge.
     - Serious
     - One inverter a side into the NAND latch; three inversions from clk
       to the samplers and four to the logic, its leaf re-balanced.
     - Rows function and function_word; the sampler bench triggers on the
       evaluating edge.
   * - Interleaved rings pull each other into lock near zero input, a dead
       band that no row at zero input or full scale can see.
     - Serious
     - Grounded shields between the rings and between their tap bundles in
       the layout; no coupling between the rings exceeds 0.04 fF.
     - Project row deadband (inputs 0, ±2, ±5, ±10, ±20 mV on the
       extracted pair); the psr bench repeats its steps at +20 mV.
   * - The tap routes to the samplers belong to no block, and with the
       drawn links they pull fmin below 20 MHz.
     - Serious
     - 8 fF route loads in heltock_core, a node budget before drawing, and
       the auxiliary current re-centred on the extracted pair (mirror gain
       7.8 into the control diodes).
     - Rows ring_fmin, ring_fmax and ring_overrange on the extracted pair.
   * - Unit control diodes move the mirror ratio, and splitting alone does
       not cut mismatch.
     - Serious
     - 16 units, which bring the diode's sigma(Vth) near that of the mean of
       a ring's 22 auxiliaries; the current is restored by the mirror gain.
     - Row ring_overrange and `make crossings` (ff, 1.62 V, -40 C).
   * - The CPU table left out runs.
     - Serious
     - Every run counted, each bench's time-out a factor of two over its
       slowest run.
     - The README's run table, from the final CI run.

Converter as built and the ring supply
--------------------------------------

The converter as built was reviewed by running its own psr deck with the
offset step moved to +0.36 V (tt, mismatch sample 1, extracted pair), and by
rerunning the 20-sample supply rejection on the landed design. The plan for a
regulated ring rail was then read against the design by hand estimates, and
the regulator's first cuts were read from the design notes against the plan
and the kit's model files. Nothing was simulated in those two readings.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The gain follows the supply. Each ring swings rail to rail at a
       fixed control current, so a 90 mV step changes the gain by about 5%.
       Steps at +0.36 V gave 17.9 dB (11.5 mV input-referred), the
       differential shift 1.9 times the common one.
     - Serious
     - The rings and the control diodes run from vring, a regulated rail
       from a new block, ring_supply.
     - Project rows supply_rejection_fs (at least 30 dB at +0.36 V) and
       vring_shift (at most 4 mV), psr bench, three corners, three mismatch
       samples.
   * - The 20-sample supply rejection and the crossings in the README
       predate the buffer's last change.
     - Minor
     - Both rerun on the design with the ring supply.
     - `make mismatch` and `make crossings`, recorded in the README.
   * - The buffer's mirror loses its headroom on a 1.42 to 1.47 V rail at
       slow_cold, 1.62 V and +full scale.
     - Serious
     - Control-diode and auxiliary units widened together to 0.96/0.5,
       mirror gain 7.2.
     - Project rows buffer_mirror_headroom (at least 0.15 V) and
       buffer_headroom, buffer bench, three corners.
   * - A bench current in a poly resistor spreads vring by about ±12.5%,
       and no auxiliary current then meets both ring_fmin and
       ring_overrange.
     - Serious
     - A current-mode bandgap reference from the kit's PNP.
     - Project row supply_level (1.40 to 1.48 V, three corners, three
       mismatch samples); rows ring_fmin and ring_overrange; the crossings.
   * - An uncascoded copy of the bias in the reference moves vring by 9 to
       15 mV for a 90 mV step.
     - Serious
     - The reference takes no bias copy: its core sets its own current,
       through long sources (l = 10), and the DC sweep of the regulator
       alone moves vref by under 0.5 mV for 90 mV.
     - Project row vring_shift (psr bench); the supply bench prints the
       DC shift.
   * - The start-up post counts a ring against 0.8 vdd, which taps that peak
       at vring may never reach.
     - Minor
     - The post counts against 80% of the settled vring and prints it.
     - Rows startup and startup_fast, and project rows startup_vring and
       startup_fast_vring on the vring band.
   * - A row on the ratio of differential to common shift fails when the
       regulator works, because both shifts are then tiny.
     - Minor
     - The ratio is printed, not bounded.
     - The psr bench's shift_ratio figures.
   * - The regulator's first decoupling capacitor was one device, because
       the kit's devices take mult only into their mismatch.
     - Serious
     - m = 58 on the kit's nfet, and the capacitance read from the
       impedance at 200 MHz.
     - Project row supply_decoupling (at least 80 pF).
   * - A supply step is a current step into vring through the pass
       device's output conductance, and a window that opens too early
       reads the regulator's transient as DC error.
     - Serious
     - The pass gate is a diode to vdd and the lag capacitor returns to a
       node that follows vdd; the psr windows open after the rail has
       settled within 0.5 mV.
     - Project rows supply_kick (at most 30 mV) and supply_settle (at most
       1 mV 300 ns after a step); the psr bench prints the margin of each
       window against the rail's settling within 0.5 mV.
   * - The first regulator's loop ran through the reference and could switch
       itself off at a low vring.
     - Serious
     - The error amplifier compares vref with a divider of vring and works
       from 0 V; the pass gate is held on until the reference runs.
     - Rows startup and startup_fast with their vring rows, every corner,
       both temperatures.
   * - The phase margin was shown at one load.
     - Serious
     - Margin at zero input and with one pin over range, and a settled
       load step.
     - Project rows supply_phase_margin (at least 45 degrees, worse of
       both loads) and supply_load_settle.
   * - The 0.42/3 latch lets a ring's halves drift apart on the lower rail.
     - Minor
     - Latch 0.42/1.5, ring pair redrawn.
     - Rows ring_crossing_low and ring_crossing_high; sndr at every corner
       and sample.

Closed-loop mode plan and the converter's second pass
-----------------------------------------------------

The closed-loop plan was reviewed by reading it against the landed netlists,
the measured results, the lock's corners and the kit's model files, with the
plan's own loop equations for the phase margins; nothing was simulated in that
reading. The landed converter was then run again from a fresh clone and its
model at a tone and level that no bench uses. The last case came from a
behavioural run of the plan's loop after the review. The mode is built and
judged at tt; the corners named below as covering a case are open where
signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The mode's rings had no control diodes: they sat in input_buffer,
       which the mode does not use, and on vdd a supply step would reach
       their gates one for one.
     - Serious
     - loop_gm holds both diode arrays (16 units a side) and their holding
       capacitors on vring, and the bench current's NMOS diode.
     - The cl_gm bench (Kv, limit and headroom at both ends of the swing),
       run inside cl_model at tt; headroom 0.180 V at slow_cold was read
       once while designing, and the other corners are open.
   * - Full scale left no room for the resistor corner: with I_u a copy of
       the bench current, fast_hot asks c = 5.5 ± 4.87.
     - Serious
     - I_u from vref across the same poly as R_in (R_in·I_u = 54.9 mV at
       tt), full scale at 66% of the triangle.
     - Project rows cl_triangle_dc and cl_triangle_tone (largest phase
       difference from 5.5 at most 5 states, model), at tt.
   * - No clock edge fitted the loop-delay budget.
     - Serious
     - The 22 sampler outputs are registered on a branch about 3.2 ns after
       the sampling edge at tt, and the DAC and the logic take the same bits.
     - The cl_retime and cl_dac benches give the loop delay (3.81 ns at
       tt) to the model, which prints the crossing and phase margin.
   * - Over range folded to mid-scale without a flag.
     - Serious
     - Overload from the decoded phases, the word saturated toward the last
       wrap, the flag held until three clean words, loop_gm limited to about
       ±10 MHz.
     - Project row cl_over_range (model with the logic's copy) and the
       logic_cl bench.
   * - The mode's transistor runs did not fit CI.
     - Serious
     - Every closed-loop deck but start-up starts from its operating point,
       the five DC inputs run side by side for 1.2 µs and read the mean
       count over 100 clocks, and start-up runs at tt only.
     - The README's run table.
   * - The datasheet omitted the decimators' signal transfer.
     - Minor
     - Each mode's droop, image rejection and latency from the decimator's
       equations, with a plot.
     - The datasheet's signal transfer section and doc/signal_transfer.png
       (heltock/transfer.py, tested against the closed forms).
   * - After an over-range burst the loop beat for good.
     - Serious
     - settle shorts the two integrating capacitors' top plates for 8 clocks
       after each entry into a difference of 12 to 21, so the proportional
       path carries the phase difference back onto the rising side.
     - Project row cl_over_range (model with the logic's copy: no word lost
       after ±1.5 V bursts, and no re-lock without the switch). The
       transistor run is open, and so is start-up on transistors, because
       the logic is not co-simulated there.
