# Heltock

Heltock is a VCO-based ADC channel for a SKY130 microcontroller. It converts a differential input of up to ±0.4 V peak about an on-chip common mode into 12-bit words at 2 MS/s, for a 1 MHz band, from a 1.62 to 1.98 V supply over -40 to 85 C. Two 11-stage rings of PMOS cross-coupled delay cells are driven pseudo-differentially by a PMOS source-follower buffer that works in current, 22 StrongARM samplers take every tap at 100 MHz, and the logic decodes each ring's phase, takes its first difference modulo 22, subtracts the rings and decimates by 50 with a sinc² filter.

```
 vinp ─┐                  ┌─ ring_p (11 stages) ─ 11 taps ─┐
       ├─ input_buffer ───┤                                 ├─ 22 samplers ─ phase_p, phase_n ─ heltock_dsp ─ code[11:0], valid, overload
 vinn ─┘  vcm, ibias      └─ ring_n (11 stages) ─ 11 taps ─┘        ▲
          ctrlp, ctrln                                         clock_tree ◄─ clk (100 MHz)
```

## Results

All figures come from the schematic netlists (junction areas and estimated wire loads, no layout yet), simulated in ngspice by `signoff run signoff/heltock.toml` in the CI run of commit 5d915b7 (`bash .ci/run` on a fresh clone). Typ is the tt corner; min and max are over tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 85 C), and over both temperature ends or the mismatch samples where the row asks for them. None comes from a model or an extracted layout yet.

| Parameter | Condition | Min | Typ | Max | Limit | Bench |
|---|---|---|---|---|---|---|
| Ring frequency | either ring, ±0.4 V, -40 and 85 C | 24.0 (slow_cold, -40 C) | 31.8 to 69.0 | 80.3 (fast_hot, -40 C) | 20 to 85 MHz | ring |
| Ring frequency over range | one pin at vdd, the other at 0 V | 69.5 | 84.4 | 96.4 (fast_hot, -40 C) | below 100 MHz | ring |
| DC supply rejection | ±90 mV step, input-referred, 3 mismatch samples | 31.9 (tt, sample 3) | 31.9 to 42.5 | 54.7 | at least 30 dB | psr |
| Start-up delay | 1 us ramp to 1.62 V, -40 and 85 C | 22.8 | 22.9 to 26.8 | 40.0 (slow_cold, 85 C) | at most 200 ns | startup |
| Sampler clock to output | 5 mV input, dfxtp_1 D-pin load, -40 and 85 C | 0.37 | 0.55 to 0.57 | 1.35 (slow_cold, -40 C) | at most 2 ns | sampler |
| Analog power | whole circuit, +0.2 V input | 0.84 (slow_cold) | 1.10 | 1.38 (fast_hot) | at most 2.5 mW at tt | whole |
| Word error against edge count | +0.2 V, RTL in d_cosim | 0.09 | 0.09 | 1.08 (slow_cold) | at most 4 LSB | whole |
| Mean word | +0.2 V | 519 (slow_cold) | 525 | 561 (fast_hot) | 300 to 1000 LSB (project row) | whole |
| Unknown output bits after reset | Icarus | | 0 | | 0 | logic |
| Word at the widest allowed ring span | 85 against 20 MHz | | 1955 | | at most 2046 LSB (project row) | logic |

Rows not built yet (SNDR and the stretch rows from the model, the model's agreement, the cocotb bench, the routed logic's slack and violations) stand in signoff/pending, which CI prints.

The input buffer bench (no locked row; the plan asks for at least 0.15 V of auxiliary overdrive and 0.1 V across every current source, which are project rows) gives, in single runs of `signoff sim signoff/heltock.toml buffer` at each corner on commit c29e910 (16 control diode units, mirror gain 6.8, so Ictl is the control diode's current, 6.8 times the transfer resistor's):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vcm (V) | 0.521 | 0.363 | 0.644 |
| Ictl at zero input (uA) | 198 | 189 | 199 |
| Ictl at -0.2 V / +0.2 V on the pin (uA) | 103 / 288 | 95 / 269 | 100 / 292 |
| Ictl slope (uA/V) | 462 | 433 | 480 |
| Ictl with the pin at vdd / at 0 V (uA) | 349 / 3.3 | 296 / 29 | 362 / 0.37 |
| Smallest auxiliary overdrive at ±full scale (V) | 0.504 | 0.413 | 0.568 |
| Smallest current-source drain-source voltage at ±full scale (V) | 0.480 | 0.167 | 0.644 |
| Buffer power (mW, with the 20 uA bias and both control diodes) | 1.02 | 0.87 | 1.12 |

Every auxiliary carries Ictl/16. Note that vcm comes from a replica of one side, so that zero input gives Ictl = 6.8 Ics/2 at every corner, and it moves from 0.36 to 0.64 V over the corners. The input driver must follow it.

## Set-up

Two commands do all of it on a fresh machine of this kind (Debian with the open EDA tools and the SKY130 PDK under `$PDK_ROOT`):

```
make            # lint and compile the RTL, build the co-simulation image, assemble the netlist
bash .ci/run    # install what is missing, build, run the tests, then signoff on every configuration
```

`make sim BENCH=whole CORNER=tt` runs one bench at one corner while designing. `make test` runs the measurement tests (pytest) and the Icarus logic testbench. `make mismatch`, outside CI, runs the psr bench at tt over 20 fixed-seed samples (three at once, about 60 CPU-minutes) and writes each sample's rejection and input-referred error, with their mean, standard deviation and rms, to build/mismatch/psr_tt.txt.

The project needs `signoff`, the sign-off command of this workplace, on the PATH. CI runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row.

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| input_buffer | spice/input_buffer.spice | vinp vinn ibias vcm ctrlp ctrln vdd vss | NMOS bias diode, replica vcm generator, PMOS followers in their own wells, poly resistors into degenerated NMOS mirrors of gain 6.8, control diodes of 16 auxiliary units at vdd |
| ring_pair | spice/ring_pair.spice | ctrlp ctrln tp0..tp10 tpb0..tpb10 tn0..tn10 tnb0..tnb10 vdd vss | two 11-stage rings of PMOS cross-coupled cells, auxiliary PMOS on the control lines |
| sampler | spice/sampler.spice | inp inn clk q qb vdd vss | PMOS-input StrongARM latch that evaluates while clk is low, one inverter a side, NAND SR latch |
| clock_tree | spice/clock_tree.spice | clk ck0..ck21 clk_logic vdd vss | three inversions to each sampler clock (ck0..ck21 are clk inverted), four to clk_logic, balanced |
| heltock_core | spice/heltock_core.spice | vinp vinn ibias vcm clk qp0..qp10 qn0..qn10 clk_logic vdd vss | the four blocks joined; included by the benches, never listed as a cell |
| heltock_dsp | rtl/heltock_dsp.sv | clk rst_n phase_p[10:0] phase_n[10:0] code[11:0] valid overload test_phase_p[10:0] test_phase_n[10:0] | decode, modulo-22 difference, subtraction, sinc² by 50, 12-bit word |

The samplers evaluate while clk is high and reset from its falling edge, on which the logic registers the latch outputs. The word is the sinc² output (DC gain 2500) times 7/128, rounded and saturated, so the widest ring span that the rows allow (85 against 20 MHz) still fits in 12 bits.

## Benches

| Bench | Deck | What it prints | Corners | CPU a run |
|---|---|---|---|---|
| whole | benches/whole.sp | code_error_lsb, code_lsb, analog_power_mw, ring frequencies | 3 corners | 9.1 to 12.1 |
| ring | benches/ring.sp | fmin_mhz, fmax_mhz, overrange_mhz | 3 corners x 2 temperatures | 1.9 to 2.9 |
| startup | benches/startup.sp | delay_ns | 3 corners x 2 temperatures at 1.62 V | 2.7 to 3.1 |
| startup_fast | benches/startup_fast.sp | delay_ns after a 10 ns ramp | 3 corners x 2 temperatures at 1.62 V | 1.3 to 1.5 |
| psr | benches/psr.sp | rejection_db, common_shift_mhz, mismatch_pct, kdiff_mhz_per_v | 3 corners x 3 samples | 3.5 to 4.8 |
| sampler | benches/sampler.sp | delay_ns (worst of both common modes, polarities and edges) and each part | 3 corners x 2 temperatures | 0.4 to 0.6 |
| buffer | benches/buffer.sp | Ictl, vcm, auxiliary overdrive, current-source headroom, power | 3 corners | under 0.1 |
| logic | benches/logic/run_logic.sh | failures, unknown_outputs, span_word | once | under 0.1 |

CPU is minutes of one core a run, from the start and end times of each run's log in the CI run of commit 1202c9b (same decks), on an 8-core machine running eight simulations at once. The whole bench sits at the plan's line of 11 minutes (12.1 at fast_hot); ring, startup and psr are within theirs, and the sampler bench is within its line of 1. The sampler's figure is from single runs of its present deck at each corner, two at a time on a shared machine, not from CI. The CI run of commit 5d915b7 took 18 minutes on this machine, 16 of them in the spec check.

Every bench loads a block with its real next stage. The rings carry the 22 samplers clocked through the clock tree, and each sampler output drives the D-pin gate pair of a sky130_fd_sc_hd__dfxtp_1 and its wire. The clock comes through 50 Ω with 100 ps edges, and the inputs through 1 kΩ from sources that float on vcm. The sampler bench drives its two samplers through 10 kΩ, about a tap's output resistance, at 0.2 and 0.8 V of common mode, the ends of the taps' crossing range. In the whole bench the RTL runs in the same ngspice run through d_cosim with Icarus.

## Views

| View | Path | Tested by |
|---|---|---|
| Schematics (SPICE) | spice/ | every bench, with junction areas and estimated wire loads (the ring pair's replaced by its layout) |
| RTL | rtl/heltock_dsp.sv | Icarus testbench, Verilator lint, Yosys synthesis check, whole bench |
| Ring pair layout | layout/ring_pair.tcl (Magic, `make layout`), plot doc/ring_pair_layout.png generated by layout/plot.py (`make layout-png`) | signoff/ring_pair.toml: DRC, LVS and the ring_alone bench on the extracted pair, which every bench of signoff/heltock.toml simulates |
| Model | none yet | not built |

## Documents

- doc/design_review.rst: the review's failing cases, their fixes and what covers them.
- doc/design_notes.md: design failures met, with cause and fix.
