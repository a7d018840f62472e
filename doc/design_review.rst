Design review
=============

The plan was reviewed before design work by reading it against the
specification, with hand calculations and the kit's model files; nothing was
simulated in the review. A second reading of the plan added the last case.
Each row is a failing case that the review showed, the fix now in the design,
and the test or run that covers it.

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
       ring_fmin and ring_fmax. Row sndr is not built yet.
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
       expected word). The comparison with the model is not built yet.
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
