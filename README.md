# Heltock

Heltock is a VCO-based ADC channel for a SKY130 microcontroller. It converts a differential input of up to ±0.4 V peak about an on-chip common mode into 12-bit words at 2 MS/s, for a 1 MHz band, from a 1.62 to 1.98 V supply over -40 to 85 C. Two 11-stage rings of PMOS cross-coupled delay cells are driven pseudo-differentially by a PMOS source-follower buffer that works in current, 22 StrongARM samplers take every tap at 100 MHz, and the logic decodes each ring's phase, takes its first difference modulo 22, subtracts the rings and decimates by 50 with a sinc² filter. The rings and their control diodes run from vring, a 1.44 V rail that ring_supply regulates from vdd with a bandgap reference, so the gain does not follow the supply. A second core, heltock_cl_core, puts the same rings inside a phase-locked loop: the XOR of each tap pair steers one unit of an 11-unit current DAC between two summing nodes fed by input resistors, and the XOR count, decimated by sinc³, is the word, so the gain rests on a ratio of poly resistors and the bandgap rather than on the rings.

```
 vinp ─┐                  ┌─ ring_p (11 stages) ─ 11 taps ─┐
       ├─ input_buffer ───┤                                 ├─ 22 samplers ─ phase_p, phase_n ─ heltock_dsp ─ code[11:0], valid, overload
 vinn ─┘  vcm, ibias      └─ ring_n (11 stages) ─ 11 taps ─┘        ▲
          ctrlp, ctrln        ▲ vring                          clock_tree ◄─ clk (100 MHz)
                         ring_supply ◄─ vdd, ibias

 closed-loop mode (heltock_cl_core): the same rings, samplers, clock tree and ring supply
 vinp ─ R_in ─┐ sp ┌───────────┐ v1         ┌─ ring_p ─┐
              ├────┤ loop_node ├─ loop_gm ──┤          ├─ 22 samplers ─ retime ─ rp, rn ─┬─ heltock_cl_dsp ─ code[11:0], valid, overload, settle
 vinn ─ R_in ─┘ sn │ R_z + C   │            └─ ring_n ─┘   (clk_logic + 3 ns)           │
                   └─────▲─────┘                                                        │
                         └── feedback_dac: unit k steered by rp[k] XOR rn[k] ◄──────────┘
```

## Results

All figures come from `signoff run signoff/heltock.toml` in the CI run of commit 8b2a76d (`bash .ci/run` on a fresh clone, with a copy of the shared documents beside it, 37 minutes on this 8-core machine). Its heltock configuration ended SIGNOFF OPEN with one failing row, the crossing spread that signoff/pending lists, and ring_pair.toml ended SIGNOFF PASS. The ring pair is simulated from its extracted layout (capacitance only); the ring supply, input buffer, samplers and clock tree are schematics with junction areas and estimated wire loads, and the 8 fF route from each tap to its sampler is an estimated load in heltock_core. The model's figures come from heltock/model.py with coefficients fitted by the model bench's own runs of that netlist at the same corner and mismatch sample, and its jitter is a .noise estimate on one biased delay cell. Typ is the tt corner; min and max are over tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 85 C), and over both temperature ends or the mismatch samples where the row asks for them. The datasheet (doc/datasheet.md) gives the same figures with the pins and the channel's behaviour.

| Parameter | Condition | Min | Typ | Max | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|
| SNDR | -3 dBFS at 299.3 kHz, 4096 words, 1 MHz band, 2 mismatch samples | 52.9 (slow_cold, sample 1) | 53.4 | 53.9 (fast_hot, sample 1) | at least 50 dB | model | model |
| SNDR, stretch row | as above | 52.9 (slow_cold, sample 1) | 53.4 | 53.9 (fast_hot, sample 1) | at least 56 dB (not met) | model | model |
| Supply ripple, stretch row | 5 MHz, 50 mV peak, input-referred, tt, 2 mismatch samples |  | -96.2 to -94.2 (tt) |  | at most -40 dBFS | model | model |
| Model against circuit | mean code at -0.36, -0.18, 0, +0.18, +0.36 V, worst |  | 0.05% of full scale |  | at most 2% of full scale | model and extracted pair | agreement |
| Ring frequency | either ring, ±0.4 V, -40 and 85 C | 25.4 (slow_cold, -40 C) | 27.7 to 66.5 | 73.0 (fast_hot, -40 C) | 20 to 85 MHz | extracted pair | ring |
| Ring frequency over range | one pin at vdd, the other at 0 V | 71.7 (slow_cold, -40 C) | 80.0 to 81.0 | 87.5 (fast_hot, -40 C) | below 100 MHz | extracted pair | ring |
| DC supply rejection | 90 mV step each way inside 1.62 to 1.98 V (both +90 mV at slow_cold, both -90 mV at fast_hot) at 0 and +20 mV, input-referred, 3 mismatch samples | 35.5 (tt, sample 3) | 35.5 to 62.0 | 62.0 (tt, sample 2) | at least 30 dB | extracted pair | psr |
| DC supply rejection near full scale | 90 mV step each way inside 1.62 to 1.98 V (both +90 mV at slow_cold, both -90 mV at fast_hot) at +0.36 V, input-referred, 3 mismatch samples | 30.8 (slow_cold, sample 1) | 31.0 to 40.2 | 48.7 (fast_hot, sample 3) | at least 30 dB (project row) | extracted pair | psr |
| vring shift | ±90 mV supply step, 3 mismatch samples | 0.82 (tt, sample 2) | 0.82 to 0.87 | 1.18 (slow_cold, sample 3) | at most 4 mV (project row) | schematic regulator, extracted pair | psr |
| vring | base supply, zero input, 3 mismatch samples | 1.404 (fast_hot, sample 2) | 1.414 to 1.425 | 1.425 (tt, sample 3) | 1.40 to 1.48 V (project row) | schematic | supply |
| Regulator phase margin | loop gain at zero input and with one pin over range, worse of both | 54.0 (fast_hot, sample 3) | 56.6 to 56.9 | 68.9 (slow_cold, sample 3) | at least 45 degrees (project row) | schematic | supply |
| Regulator kick | ±90 mV supply step, 1 ns edges | 14.5 (fast_hot, sample 2) | 16.8 to 17.2 | 18.0 (slow_cold, sample 3) | at most 30 mV (project row) | schematic | supply |
| Regulator error 300 ns after a step | as above | 0.05 (fast_hot, sample 1) | 0.07 to 0.09 | 0.22 (slow_cold, sample 2) | at most 1 mV (project row) | schematic | supply |
| Regulator error 300 ns after a load step | 0.3 mA on vring and back, 1 ns edges | 0.01 (tt, sample 1) | 0.01 to 0.05 | 0.39 (slow_cold, sample 3) | at most 1 mV (project row) | schematic | supply |
| Decoupling on vring | from the impedance at 200 MHz | 91.7 (fast_hot, sample 2) | 92.4 to 92.5 | 93.3 (slow_cold, sample 3) | at least 80 pF (project row) | schematic | supply |
| Start-up delay | 1 us ramp to 1.62 V, -40 and 85 C | 21.2 (tt, -40 C) | 21.2 to 28.0 | 29.9 (slow_cold, -40 C) | at most 200 ns | extracted pair | startup |
| vring after start-up | 1 us ramp, at the end of the run | 1.433 (fast_hot, 85 C) | 1.444 to 1.447 | 1.460 (slow_cold, 85 C) | 1.40 to 1.48 V (project row) | extracted pair | startup |
| Start-up delay | 10 ns ramp to 1.62 V, -40 and 85 C | 75.7 (fast_hot, -40 C) | 79.1 to 84.3 | 84.3 (tt, 85 C) | at most 200 ns (project row) | extracted pair | startup_fast |
| vring after start-up | 10 ns ramp, 700 ns after it | 1.437 (fast_hot, -40 C) | 1.447 to 1.460 | 1.473 (slow_cold, 85 C) | 1.40 to 1.48 V (project row) | extracted pair | startup_fast |
| Sampler clock to output | 5 mV at 0.1 and 0.8 V common mode, D-pin load, -40 and 85 C | 0.45 (fast_hot, -40 C) | 0.69 to 0.70 | 1.65 (slow_cold, -40 C) | at most 2 ns | schematic | sampler |
| Analog power | whole circuit, +0.2 V input | 1.94 (slow_cold) | 2.25 | 2.55 (fast_hot) | at most 2.5 mW at tt | extracted pair | whole |
| Word error against edge count | +0.2 V, RTL in d_cosim | 0.04 (slow_cold) | 0.47 | 0.47 (tt) | at most 4 LSB | extracted pair | whole |
| Mean word | +0.2 V | 524 (slow_cold) | 556 | 603 (fast_hot) | 300 to 1000 LSB (project row) | extracted pair | whole |
| Tap crossing levels | 22 taps, ±0.4 V, -40 and 85 C | 0.34 (fast_hot, 85 C) | 0.39 to 0.66 | 0.67 (slow_cold, -40 C) | 0.1 to 0.8 V (project rows) | extracted pair | ring |
| Spread of tap crossing levels | within a ring, ±0.4 V | 0.051 (fast_hot, 85 C) | 0.056 to 0.065 | 0.069 (slow_cold, -40 C) | at most 0.05 V (project row, open) | extracted pair | ring |
| Lock dead band | worst deviation from the line through ±20 mV, input-referred | 0.66 (slow_cold) | 1.45 | 1.45 (tt) | at most 4 mV (project row) | extracted pair | deadband |
| Buffer mirror headroom | mirror outputs at ±full scale | 0.293 (slow_cold) | 0.412 | 0.529 (fast_hot) | at least 0.15 V (project row) | schematic | buffer |
| Logic against its model | every output after every clock edge, 26,204 edges |  | 0 |  | 0 mismatches | RTL, cocotb | logic |
| Unknown output bits after reset | Icarus |  | 0 |  | 0 | RTL | logic |
| Word at the widest allowed ring span | 85 against 20 MHz |  | 1955 |  | at most 2046 LSB (project row) | RTL | logic |
| Setup slack, routed logic | 100 MHz, ss 1.60 V -40 C and ff 1.95 V -40 C, 5% derate |  | 0.35 |  | at least 0 ns | OpenROAD flow | flow |
| Hold slack, routed logic | as above |  | 0.15 |  | at least 0 ns | OpenROAD flow | flow |
| Route and design-rule violations | routed logic |  | 0 |  | 0 | OpenROAD flow | flow |

The ring pair alone (`signoff run signoff/ring_pair.toml` in the same CI run: DRC clean in KLayout and Magic, LVS matched, SIGNOFF PASS) runs at 71.4 MHz at tt (68.5 at slow_cold, 75.9 at fast_hot) on a 1.44 V rail with 195 uA into a control diode of 16 units of its own.

What limits the model's SNDR is the third harmonic of each ring's own tuning curve (HD3 -54.3 to -55.5 dBc), which the pseudo-differential pair does not cancel, so the stretch row for 56 dB is not met. The supply rejection near full scale is lowest at slow_cold, sample 1 (30.8 dB), where the buffer's vcm replica moves with vdd and the rings' curvature turns the common control-current shift into a difference (design notes, Input buffer). In the same run the supply bench's over-range operating point at fast_hot, sample 2 converged only through ngspice's transient fallback, which signoff notes, and its over-range loop gain reads a low gain and 95 degrees; the margin row takes the zero-input figure there (design notes, Ring supply). Open items stand in signoff/pending, which CI prints: the spread of the taps' crossing levels, the plan's three-sigma target for supply rejection, vring over 20 samples, that over-range loop gain, and the stretch row.

### Closed-loop mode

signoff/heltock_cl.toml judges the closed-loop mode at tt, with project rows only. The figures below come from its run in the CI run of commit d95e8e8 (`bash .ci/run` on a fresh clone), which ended SIGNOFF FAIL for this configuration: cl_dc_agreement and cl_lock failed at +0.36 V, and both are now listed in signoff/pending with cl_sndr and cl_startup_lock. The ring pair is the extracted layout; loop_node, feedback_dac, loop_gm and the retiming registers are schematics with junction areas and estimated wire loads.

| Parameter | Condition | Value | Limit | Source | Bench |
|---|---|---|---|---|---|
| Loop locked | five DC inputs from the operating point, 100 clocks each from 0.2 µs | locked at -0.36, -0.18, 0 and +0.18 V; at +0.36 V the rings beat (52 clocks off the rising side) | 0 clocks (project row, open) | transistors | cl_whole |
| Mean code against the model | -0.36, -0.18, 0 V | -1692 against -1744, -830 against -872, 21 against 0 LSB; worst 43.8% of full scale with +0.36 V | at most 2% of full scale (project row, open) | transistors and model | cl_whole |
| Analog power | zero input | 2.30 | at most 2.5 mW (project row) | transistors | cl_whole |
| SNDR | -3 dBFS at 299.3 kHz, 4096 words, 1 MHz band | 65.8 (68.3 without noise) | at least 66 dB (project row, open) | model | cl_model |
| Largest phase-difference excursion | ±0.4 V DC; 0 dBFS tone | 4.52; 4.50 states | at most 5 states (project rows) | model | cl_model |
| Words lost after ±1.5 V bursts | then +0.2 V, logic's copy | 0 (13 flagged) | 0 (project row) | model | cl_model |
| Crossing and phase margin | measured Kv, node, delay, DAC hold | 11.8 MHz, 37.5 degrees | | model | cl_model |
| Kv, f0 | loop_gm with the rings | 491 MHz/V, 43.3 MHz | | extracted pair | cl_model (cl_gm) |
| R_in·I_u, leak pole, loop delay | | 54.9 mV, 0.217 MHz, 3.81 ns | | schematic | cl_model (cl_node, cl_dac, cl_retime) |
| Start-up | 1 µs ramp to vdd, +0.18 V | not locked by 2.2 µs (3 clocks in lock at the end) | lock within 600 ns of the ramp's end (project row, open) | transistors | startup_cl |
| Logic against its model | every output, Icarus and cocotb | 0 failures, 0 unknown outputs, 0 mismatches | 0 | RTL, cocotb | logic_cl |

The loop locks on transistors at four of the five inputs, and there its mean count follows R_in·I_u to within about 1.3% of full scale of the model, an offset not yet explained. At +0.36 V, whose lock point (count 8.8) lies near loop_gm's limit, it did not pull in from an operating point with v1 at zero. After the supply ramp it does not lock either. The transistor runs hold the logic's settle output low, because d_cosim stopped the start-up run with a time reversal in its Icarus shim, and without settle a beating loop stays at loop_gm's limit, as the plan's over-range analysis predicts. The model's SNDR misses 66 dB by 0.2 dB. The 12-bit word's rounding alone leaves about 70 dB, and the DAC's and common-mode sources' channel noise lead the rest. The other corners, mismatch, the mode's supply rejection, over range on transistors, layout and the logic's flow are open (signoff/pending).

### Agreement of the model with the circuit

The agreement bench runs the whole circuit (extracted ring pair, RTL in d_cosim) for 1.3 us at each of five DC inputs, side by side, and takes the mean code as 2500 x 7/128 times the mean first difference read from the logic's test outputs over the 100 or so clocks after 0.25 us. The model's mean code comes from its curves fitted at the same corner. In the same CI run, in LSB:

| Input (V) | Circuit, mean code | Model |
|---|---|---|
| -0.36 | -985.7 | -986.2 |
| -0.18 | -500.0 | -499.9 |
| +0.00 | 0.0 | 0.4 |
| +0.18 | 500.0 | 500.7 |
| +0.36 | 985.7 | 986.7 |

The worst difference is 0.05% of the model's full-scale span (2182 LSB from -0.4 to +0.4 V), against 2%.

### Supply rejection over 20 samples

`make mismatch` runs the psr bench at tt over 20 fixed-seed samples. Its run on commit 0b31add (the design of the CI run below; the psr bench's supply segments were 320 ns then and 340 ns since, which moves only the opening of its windows) gave, in dB and in mV input-referred, at zero input and +20 mV (the worse of the two) and at +0.36 V:

| Sample | dB | mV | dB at +0.36 V | mV at +0.36 V | Sample | dB | mV | dB at +0.36 V | mV at +0.36 V |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 34.04 | 1.788 | 33.60 | 1.880 | 11 | 38.96 | 1.015 | 42.54 | 0.672 |
| 2 | 42.10 | 0.707 | 38.29 | 1.096 | 12 | 37.90 | 1.147 | 36.96 | 1.277 |
| 3 | 39.05 | 1.004 | 33.50 | 1.903 | 13 | 36.57 | 1.335 | 44.49 | 0.537 |
| 4 | 41.44 | 0.763 | 31.40 | 2.422 | 14 | 38.75 | 1.039 | 60.95 | 0.081 |
| 5 | 44.53 | 0.534 | 36.31 | 1.376 | 15 | 35.56 | 1.500 | 35.72 | 1.473 |
| 6 | 40.71 | 0.830 | 43.10 | 0.630 | 16 | 45.51 | 0.477 | 38.71 | 1.044 |
| 7 | 37.87 | 1.150 | 36.51 | 1.344 | 17 | 34.29 | 1.736 | 48.85 | 0.325 |
| 8 | 40.44 | 0.855 | 37.50 | 1.201 | 18 | 40.60 | 0.840 | 41.86 | 0.727 |
| 9 | 41.98 | 0.717 | 33.90 | 1.817 | 19 | 37.33 | 1.224 | 38.00 | 1.134 |
| 10 | 47.79 | 0.367 | 48.50 | 0.338 | 20 | 35.39 | 1.530 | 33.48 | 1.906 |

Every sample meets 30 dB at both inputs (worst 34.04 dB, and 31.40 dB at +0.36 V). The input-referred error is a magnitude, so its rms stands for the sigma of the plan's three-sigma target: 1.10 mV over the 20 samples (mean 1.03 mV, standard deviation 0.40 mV), against 0.95 mV, so that target is still missed; at +0.36 V the rms is 1.31 mV. vring in the same runs spans 1.411 to 1.481 V; sample 17 lies 1 mV above the 1.48 V bound of the supply_level row, which CI checks on three samples a corner, and signoff/pending lists it. The earlier run on commit cbc84b7 had sample 20 start with the reference in its low-current state (design notes, Ring supply); with the raised start-up threshold that sample reads 35.39 dB.

### Crossings

`make crossings` runs the ring, sampler, buffer and supply benches once at the corners of the specification's ranges that CI leaves out (benches/crossings/crossings.toml), with the extracted ring pair. Its run on commit 8b2a76d:

| Corner | fmin (MHz) | fmax (MHz) | Over range (MHz) | Sampler (ns) | vring (V) | Regulator margin (deg) | Mirror headroom (V) |
|---|---|---|---|---|---|---|---|
| sf, 1.62 V, -40 / 85 C | 27.2 / 29.8 | 67.2 / 65.9 | 79.2 / 81.8 | 1.55 / 0.98 | 1.450 | 77.4 | 0.305 |
| fs, 1.62 V, -40 / 85 C | 26.1 / 29.4 | 62.9 / 61.4 | 74.6 / 74.8 | 0.93 / 0.87 | 1.443 | 75.2 | 0.522 |
| ff, 1.62 V, -40 C | | | 82.1 | not run | 1.441 | 68.5 | 0.458 |

All meet their rows. The supply and buffer benches run at each corner's own temperature, 27 C at sf and fs and -40 C at ff.

### Input buffer

The buffer bench (project rows for at least 0.15 V of auxiliary overdrive, 0.1 V across every current source and 0.15 V across the mirror outputs) runs the buffer with ring_supply for its vring and gives, in the same CI run:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vcm (V) | 0.471 | 0.324 | 0.587 |
| vring (V) | 1.452 | 1.456 | 1.447 |
| Ictl at zero input (uA) | 195 | 185 | 197 |
| Ictl at -0.2 V / +0.2 V on the pin (uA) | 99 / 285 | 92 / 270 | 96 / 292 |
| Ictl slope (uA/V) | 464 | 443 | 490 |
| Ictl with the pin at vdd / at 0 V (uA) | 348 / 6.1 | 322 / 40 | 362 / 0.6 |
| Smallest auxiliary overdrive at ±full scale (V) | 0.382 | 0.285 | 0.458 |
| Smallest current-source drain-source voltage at ±full scale (V) | 0.412 | 0.288 | 0.529 |
| Smallest mirror-output drain-source voltage at ±full scale (V) | 0.412 | 0.293 | 0.529 |
| Power (mW, with the 20 uA bias, both control diodes and ring_supply) | 1.26 | 1.13 | 1.37 |

Ictl is the control diode's current, 7.2 times the transfer resistor's, and every auxiliary carries Ictl/16. Note that vcm comes from a replica of one side, so that zero input gives the same Ictl at every corner, and it moves from 0.32 to 0.59 V over the corners. The input driver must follow it. The control diodes sit on vring, so the mirror output keeps 0.29 V at +full scale at slow_cold with the 0.96/0.5 units.

The gain no longer follows the supply. On vdd, each ring swung rail to rail at a fixed control current, and a ±90 mV step at +0.36 V moved the input-referred level by 8.7 to 11.4 mV (17.9 to 20.3 dB, CI run of commit a2e161e). On vring the same steps move vring by 0.82 to 1.18 mV and the level at +0.36 V by 0.33 to 2.59 mV (30.8 to 48.7 dB, CI run of commit 8b2a76d), with the differential shift printed beside the common one. What is left is largest at slow_cold, where vcm moves 16.5 mV for 90 mV (design notes, Input buffer).

### Ring supply

The rings and the buffer's control diodes run from vring, which ring_supply regulates from vdd. Its reference is a current-mode bandgap of the kit's PNP: an amplifier holds the emitter nodes of a one-unit and an eight-unit branch equal, so each branch carries delta VBE over 25 kOhm plus VBE over 264 kOhm, and twice that current in 104 kOhm gives vref, about 0.98 V. The error amplifier compares vref with a divider of vring and drives the gate of an lvt diode at vdd, a tenth of the 1200/0.5 pass device, through a mirror of 16, so the pass gate is a low impedance that follows vdd. Its lead-lag capacitor returns to a diode copy of the drive transistor, which also follows vdd, and 92 pF of MOS capacitance decouples vring. Until the reference carries current, one signal pulls the reference's source gate down and holds the pass gate on, so vring rises with vdd and the rings start while the reference settles.

The supply bench gives, in the same CI run, the figures in the results table above; the loop crosses at 5.6 to 6.9 MHz at zero input, and the load is 0.67 to 0.77 mA at zero input and less with one pin over range.

### Layout

![Ring pair layout](doc/ring_pair_layout.png)

The ring pair is 54.5 x 32.8 um. Ring_p's two rows lie above ring_n's, which are their mirror image, so stage k of both rings sits in the same column. A grounded shield runs between the rings and between each ring's two rows. Each ring is folded so that its turn and wrap are no longer than its other links, and its taps leave on shielded metal4 stubs, ring_p's at the top edge and ring_n's at the bottom. The ring cells' sources and n-wells are on vring. Every tap net carries 5.1 to 6.5 fF of wiring, and no tap of one ring couples more than 0.007 fF to a tap of the other.

## Set-up

Two commands do all of it on a fresh machine of this kind (Debian with the open EDA tools and the SKY130 PDK under `$PDK_ROOT`):

```
make            # lint and compile the RTL, build the co-simulation image, assemble the netlist, draw the ring pair
bash .ci/run    # install what is missing, build, run the tests, then signoff on every configuration
```

`make sim BENCH=whole CORNER=tt` runs one bench at one corner while designing. `make test` runs the measurement tests (pytest), the Icarus logic testbench and the cocotb bench. `make layout` draws the ring pair into build/layout/ring_pair.gds, and `make layout-png` redraws doc/ring_pair_layout.png from it. After a signoff run, `make plots RUN="..."` redraws doc/tuning_curves.png and doc/spectrum.png from the model bench's runs in build/signoff/heltock/spec/model and names the run in each file. Outside CI, `make mismatch` runs the psr bench at tt over 20 fixed-seed samples and writes each sample's rejection and input-referred error, with their mean, standard deviation and rms, to build/mismatch/psr_tt.txt, and `make crossings` runs the ring, sampler, buffer and supply benches at the crossings above.

The project needs `signoff`, the sign-off command of this workplace, on the PATH. CI runs `signoff run` on each configuration in `signoff/` (heltock.toml for the whole channel, ring_pair.toml for the drawn ring pair). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row.

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| ring_supply | spice/ring_supply.spice | ibias vring vref vdd vss | current-mode bandgap of the kit's PNP with its amplifier and start-up, error amplifier with a lead-lag network, pass gate driven as a diode at vdd through a mirror of 16, lvt pass device 1200/0.5, start-up hold on the pass gate, 92 pF of MOS decoupling |
| input_buffer | spice/input_buffer.spice | vinp vinn ibias vcm ctrlp ctrln vring vdd vss | NMOS bias diode, replica vcm generator, PMOS followers in their own wells, poly resistors into degenerated NMOS mirrors of gain 7.2, control diodes of 16 auxiliary units on vring, each control line held by a 1.4 pF NMOS capacitor |
| ring_pair | spice/ring_pair.spice, layout/ring_pair.tcl | ctrlp ctrln tp0..tp10 tpb0..tpb10 tn0..tn10 tnb0..tnb10 vring vss | two 11-stage rings of PMOS cross-coupled cells, auxiliary PMOS on the control lines |
| sampler | spice/sampler.spice | inp inn clk q qb vdd vss | PMOS-input StrongARM latch that evaluates while clk is low, a dummy on each input against the tail's kick-back, one inverter a side, NAND SR latch |
| clock_tree | spice/clock_tree.spice | clk ck0..ck21 clk_logic vdd vss | three inversions to each sampler clock (ck0..ck21 are clk inverted), four to clk_logic, balanced |
| heltock_core | spice/heltock_core.spice | vinp vinn ibias vcm clk qp0..qp10 qn0..qn10 clk_logic vdd vss | the five blocks joined with the tap routes' estimated loads; included by the benches, never listed as a cell |
| heltock_dsp | rtl/heltock_dsp.sv | clk rst_n phase_p[10:0] phase_n[10:0] code[11:0] valid overload test_phase_p[10:0] test_phase_n[10:0] | falling-edge capture, tap and decode registers, modulo-22 difference, subtraction, sinc² by 50, 12-bit word |
| loop_node | spice/loop_node.spice | vinp vinn sp sn vcm_cl settle pbias vdd vss | R_in of 28 kΩ a side in five poly units, R_z of 1.8 kΩ and 26 pF of MIM capacitor from each summing node, an lvt transmission gate between the capacitors' top plates for settle, two 11 µA common-mode sources copied from the DAC's reference, vcm_cl of about 0.8 V from a replica and a source follower |
| feedback_dac | spice/feedback_dac.spice | sp sn rp0..rp10 rn0..rn10 vref ibias pbias vdd vss | amplifier that holds vref across 18 poly units of the same kind as R_in, 11 cascoded units of two stacked NMOS (1.96 µA each), each steered by its own XOR and XNOR gates with delay-matching pass gates |
| loop_gm | spice/loop_gm.spice | sp sn ibias ctrlp ctrln vring vdd vss | NMOS diode for the bench current, degenerated lvt gain stage of about 5, lvt limiting pair with a 60 µA tail (±10.5 MHz of ring difference), 16 × 10 µA cascoded centre current, control diodes of 16 auxiliary units a side on vring with 0.14 pF holding capacitors |
| retime | spice/retime.spice | clk_in qp0..qp10 qn0..qn10 rp0..rp10 rn0..rn10 clk_retime vdd vss | four inverters of l = 1.35 that delay the clock tree's logic leaf by about 3 ns, 22 static master-slave flip-flops |
| heltock_cl_core | spice/heltock_cl_core.spice | vinp vinn ibias vcm_cl clk settle rp0..rp10 rn0..rn10 clk_logic vdd vss | ring_supply, loop_node, feedback_dac, loop_gm, ring_pair, clock_tree, 22 samplers and retime with the tap routes' estimated loads; included by the closed-loop benches |
| heltock_cl_dsp | rtl/heltock_cl_dsp.sv | clk rst_n rp[10:0] rn[10:0] code[11:0] valid overload settle | XOR count, decoded phase difference, sinc³ by 50 in 21 bits, offset 5.5 counts and scale 279/2^16 (about ±1900 LSB at full scale), overload for a difference of 12 to 21 held until three clean words, word saturated toward the last wrap, settle for 8 clocks after each entry |

The samplers evaluate while clk is high and reset from its falling edge, on which the logic registers the latch outputs. The logic registers them again on the rising edge and decodes them in a stage of its own, because half a period was too short for the decode and the difference at the slow corner; a sample reaches the word 6 clocks later. The word is the sinc² output (DC gain 2500) times 7/128, rounded and saturated, so the widest ring span that the rows allow (85 against 20 MHz) still fits in 12 bits.

## Benches

| Bench | Deck | What it prints | Corners | Minutes a run (wall, in CI) |
|---|---|---|---|---|
| whole | benches/whole.sp | code_error_lsb, code_lsb, analog_power_mw, ring frequencies | 3 corners | 7.0 to 7.6 |
| agreement | heltock/agreement.py (benches/whole.sp at five inputs for 1.3 us, and the model bench's decks) | error_pct_fs, and each input's mean code from the circuit and the model | tt | 6.6 (five inputs side by side, and the model's runs) |
| model | heltock/modelbench.py (benches/model/sweep.sp, offsets.sp, noise.sp) | sndr_db, ripple_dbfs, hd2_dbc, hd3_dbc, each ring's f0, Kvco, kdd (from a 5 MHz, 50 mV supply ripple, its magnitude signed by its in-phase part, and the quadrature part) and threshold errors, the rail's ripple, kappa_noise_estimate, the SNDR with each error added in turn | 3 corners x 2 samples | about 4.2 a run at tt on an idle machine (the CI run's file times do not separate its runs) |
| ring | benches/ring.sp | fmin_mhz, fmax_mhz, overrange_mhz, the taps' crossing levels and their spread | 3 corners x 2 temperatures | 0.9 to 1.1 |
| startup | benches/startup.sp | delay_ns after a 1 us ramp, counted against 80% of the settled vring, and vring_v | 3 corners x 2 temperatures at 1.62 V | 1.8 to 3.4 |
| startup_fast | benches/startup_fast.sp | delay_ns after a 10 ns ramp, counted against 80% of the settled vring, and vring_v | 3 corners x 2 temperatures at 1.62 V | 1.7 to 2.6 |
| psr | benches/psr.sp | rejection_db (worst of zero input and +20 mV), common_shift_mhz, mismatch_pct, kdiff_mhz_per_v, and at +0.36 V rejection_fs_db, input_referred_fs_mv, common_shift_fs_mhz, with the ratio of differential to common shift at each input; vring_v, vring_shift_mv, vring_settle_ns and window_margin_ns (time from the rail's settling within 0.5 mV to each window's opening) | 3 corners x 3 samples | 5.3 to 5.7 |
| deadband | benches/deadband.sp | error_mv, error_khz, kdiff_mhz_per_v at 0, ±2, ±5, ±10, ±20 mV | 3 corners | 2.2 to 2.8 |
| supply | benches/supply.sp (ring_supply on the buffer and the extracted ring pair, sampler gates and routes on the taps) | phase margin and crossing at zero input and with one pin over range, decoupling_pf from the impedance at 200 MHz, vring_v, kick_mv, settle_mv and settle_ns after +-90 mV steps, the DC shift, and a 0.3 mA load step's kick and error | 3 corners x 3 samples | 1.2 to 6.8 |
| sampler | benches/sampler.sp | delay_ns (worst of both common modes, polarities and edges) and each part | 3 corners x 2 temperatures | 0.3 to 0.6 |
| buffer | benches/buffer.sp (with ring_supply for vring) | Ictl, vcm, vring, auxiliary overdrive, current-source and mirror headroom, power | 3 corners | under 0.1 |
| logic | benches/logic/run_logic.sh (Icarus testbench, then the cocotb bench) | failures, unknown_outputs, span_word, mismatches | once | 0.2 |
| flow | flow/run_flow.sh (stock OpenROAD flow, sky130hd, 2 threads) | setup_slack_ns, hold_slack_ns, violations | once | 5.2 |
| ring_alone | benches/ring_pair_alone.sp (signoff/ring_pair.toml) | fp_mhz, fn_mhz | 3 corners | under 0.1 |
| cl_whole | heltock/cl_whole.py (benches/whole_cl.sp at five inputs for 1.2 µs from the operating point, and the block benches of cl_model) | error_pct_fs, unlocked_clocks, analog_power_mw, each input's mean count and code from the circuit and the model | tt | 8.2 (five inputs and six block benches side by side) |
| startup_cl | benches/startup_cl.sp | lock_ns after a 1 µs ramp, locked_clocks, mean_count | tt | 12 (signoff sim, 2.2 µs) |
| cl_model | heltock/cl_modelbench.py (benches/cl_gm.sp, cl_dac.sp, cl_node.sp, cl_retime.sp, cl_dac_noise.sp, cl_gm_noise.sp side by side) | sndr_db, sndr_quiet_db, excursion_dc_states, excursion_tone_states, over_range_words, crossing and phase margin, Kv, f0, leak pole, R_in·I_u, loop delay, SNDR at f0 ±5% | tt | 4.9 |
| logic_cl | benches/logic_cl/run_logic_cl.sh (Icarus testbench, then the cocotb bench) | failures, unknown_outputs, mismatches | once | under 0.1 |

Minutes are the wall minutes of each run in the CI run of commit 8b2a76d, read from its run folders' file times while signoff ran eight simulations at once on this 8-core machine, so they include the slowing of a full machine. That run took 37 minutes from set-up to the last verdict: the spec check 1579 s, the planted faults 586 s (the model bench's six runs under ring_control_width are most of it), the ring pair's configuration under a minute. The issue's aim of 30 minutes on an idle 8-core machine is not met. The cut from the 79 minutes and more of the CI run of commit cbc84b7 came from KLU as the linear solver in the decks on the core (about a quarter of each run), while the psr bench grew from 3.27 to 3.43 us so that every window opens after the rail has settled. The slowest runs are the whole bench (7.6 minutes), the agreement bench (6.6) and the supply bench at fast_hot, sample 2 (6.8, its over-range operating point through ngspice's transient fallback). Each bench's time-out (`minutes`) keeps at least a factor of two over its slowest run.

The closed-loop benches' minutes come from the CI run of commit d95e8e8 (file times of its run folders). That run took 68 minutes (4097 s) from set-up to the last verdict on this 8-core machine, under the 80 minutes allowed: the heltock spec check 2478 s and its faults 801 s, heltock_cl's spec check 723 s, the ring pair's configuration under a minute. It exited 1, because heltock_cl ended SIGNOFF FAIL on the two rows at +0.36 V that signoff/pending now lists. The minutes of the open-loop benches above are from the run of 8b2a76d, and the heltock check took 2478 s here against 1579 s there, on the same benches. The CI run of commit cf2dcea, which changed documents only, took 75 minutes (4476 s) on this machine, under the 80 allowed, and exited 0: heltock's spec check 2645 s (36 of 37 rows) and its faults 926 s (3 of 3), SIGNOFF OPEN; heltock_cl's spec check 808 s (5 of 9 rows), SIGNOFF OPEN; ring_pair SIGNOFF PASS. Every open row is in signoff/pending. With 5 minutes left under the bound, a change that adds runs must first cut others.

Every bench loads a block with its real next stage. The rings carry the 22 samplers clocked through the clock tree, and each sampler output drives the D-pin gate pair of a sky130_fd_sc_hd__dfxtp_1 and its wire (benches/common/logic_pin.spice). The clock comes through 50 Ω with 100 ps edges, and the inputs through 1 kΩ from sources that float on vcm. The sampler bench drives its two samplers through 10 kΩ, about a tap's output resistance, at 0.1 and 0.8 V of common mode, which the project rows on the taps' crossing levels bound. In the whole bench the RTL runs in the same ngspice run through d_cosim with Icarus. Planted faults (signoff's [[fault]] entries, each a patch in tests/faults) put the StrongARM tail at the wrong length (caught by sampler_delay), one latch gate of the layout on the wrong net (caught by the ring pair's LVS), one of ctrln's 16 control-diode units at ten times its width (caught by the model's sndr row), and the logic's modulo-22 wrap at 21 (caught by the cocotb bench's logic_bench row).

## Views

| View | Path | Tested by |
|---|---|---|
| Schematics (SPICE) | spice/ | every bench, with junction areas and estimated wire loads; the ring pair's schematic has no wire loads and is the LVS reference |
| Ring pair layout | layout/ring_pair.tcl (Magic, from the kit's device generators), plot doc/ring_pair_layout.png generated by layout/plot.py | signoff/ring_pair.toml: DRC (KLayout and Magic), LVS and the ring_alone bench; every bench of signoff/heltock.toml simulates the extracted pair |
| RTL | rtl/heltock_dsp.sv | Icarus testbench, Verilator lint, Yosys synthesis check, whole bench |
| Model | heltock/model.py (tuning curves, threshold errors, jitter), heltock/dsp.py (clock-by-clock copy of the logic), heltock/characterise.py (its transistor runs and fits) | model bench (SNDR, supply ripple), agreement bench (mean code against the whole circuit), cocotb bench (every output against the RTL), pytest |
| Logic flow | flow/run_flow.sh, flow/config.mk, flow/heltock_dsp.sdc (stock OpenROAD flow on sky130hd) | flow bench (setup and hold slack at the slow and fast corners with a 5% derate, route and design-rule violations) |

## Documents

- doc/design_review.rst: the reviews' failing cases, their fixes and what covers them.
- doc/datasheet.md: the channel's parameters, pins, operation and its changes from the reference design.
- doc/design_notes.md: design failures met, with cause and fix.
