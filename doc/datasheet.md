# Heltock datasheet

Heltock converts a differential input of up to ±0.4 V peak into 12-bit words at 2 MS/s for a 1 MHz band. It runs from the microcontroller's 1.62 to 1.98 V supply over -40 to 85 C, takes a 100 MHz clock and a 20 uA bias current, and sets its own input common mode (vcm).

## Design

The input buffer turns each input pin into a control current. A PMOS source follower in its own well drives a poly resistor, and an NMOS mirror (gain 7.2) takes that current to a diode of 16 auxiliary-sized PMOS units on vring, whose gate is the control line of one ring. Raising vinp speeds ring_p and slows ring_n. The follower's own current source bounds each ring's speed whatever the pin voltage.

The rings and their control diodes run from vring, about 1.44 V, which ring_supply regulates from vdd with a bandgap reference of the kit's PNP, an error amplifier and an lvt PMOS pass device. Each ring swings between ground and vring at a current fixed by the buffer, so its frequency, and with it the converter's gain, no longer follows vdd. The samplers, the clock tree and the buffer's current sources stay on vdd.

Each ring has 11 PMOS cross-coupled delay cells and a crossed wrap, so its 22 tap crossings a period form a circular thermometer code. The rings run at about 40 MHz at zero input and at 22 to 62 MHz over full scale and the corners, always below the 100 MHz sample rate. Every tap drives a PMOS-input StrongARM latch with an SR latch, clocked through a balanced inverter tree. The logic registers the 22 latch outputs on the falling clock edge, decodes each ring's phase (0 to 21), takes its first difference modulo 22, subtracts the two rings and decimates by 50 with a sinc² filter. The word is the filter output times 7/128, rounded and saturated.

A ring integrates its frequency into phase, so the sampled phase error is shaped to first order. The two rings see the input with opposite signs, so their supply response and their even-order curvature cancel in the subtraction.

## Key parameters

Each figure names its source: the model (heltock/model.py, fitted at the same corner and sample by the model bench), the schematic, or the extracted ring pair (capacitance only) with the other blocks as schematics. All come from the CI run of commit 8b2a76d. Min and max are over tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 85 C), over both temperature ends where the bench runs them, and over the mismatch samples that the row asks for.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | two's complement word | | 12 | | bit | RTL |
| Output rate | 100 MHz clock, decimation 50 | | 2 | | MS/s | RTL |
| Full-scale input | differential peak | | ±0.4 | | V | |
| SNDR | -3 dBFS at 299.3 kHz, 1 MHz band | 52.9 (slow_cold, sample 1) | 53.4 | 53.9 (fast_hot, sample 1) | dB | model |
| HD3 | same tone | -55.5 (fast_hot, sample 1) | -55.0 to -54.9 | -54.3 (slow_cold, sample 1) | dBc | model |
| Supply ripple at the output | 5 MHz, 50 mV peak, input-referred, tt | | -96.2 to -94.2 | | dBFS | model |
| Mean code against the circuit | five DC inputs, worst | | 0.05% of full scale | | % of full scale | model and extracted pair |
| Ring frequency | ±0.4 V | 25.4 (slow_cold, -40 C) | 27.7 to 66.5 | 73.0 (fast_hot, -40 C) | MHz | extracted pair |
| Ring frequency over range | one pin at vdd, the other at 0 V | 71.7 (slow_cold, -40 C) | 80.0 to 81.0 | 87.5 (fast_hot, -40 C) | MHz | extracted pair |
| DC supply rejection | 90 mV step each way inside 1.62 to 1.98 V (both +90 mV at slow_cold, both -90 mV at fast_hot) at 0 and +20 mV, input-referred | 35.5 (tt, sample 3) | 35.5 to 62.0 | 62.0 (tt, sample 2) | dB | extracted pair |
| DC supply rejection near full scale | 90 mV step each way inside 1.62 to 1.98 V (both +90 mV at slow_cold, both -90 mV at fast_hot) at +0.36 V, input-referred | 30.8 (slow_cold, sample 1) | 31.0 to 40.2 | 48.7 (fast_hot, sample 3) | dB | extracted pair |
| vring | zero input, base supply | 1.404 (fast_hot, sample 2) | 1.414 to 1.425 | 1.425 (tt, sample 3) | V | schematic |
| vring shift | ±90 mV supply step | 0.82 (tt, sample 2) | 0.82 to 0.87 | 1.18 (slow_cold, sample 3) | mV | schematic regulator, extracted pair |
| Start-up | 1 us ramp to 1.62 V | 21.2 (tt, -40 C) | 21.2 to 28.0 | 29.9 (slow_cold, -40 C) | ns | extracted pair |
| Start-up | 10 ns ramp to 1.62 V | 75.7 (fast_hot, -40 C) | 79.1 to 84.3 | 84.3 (tt, 85 C) | ns | extracted pair |
| Sampler clock to output | 5 mV, 0.1 to 0.8 V common mode | 0.45 (fast_hot, -40 C) | 0.69 to 0.70 | 1.65 (slow_cold, -40 C) | ns | schematic |
| Analog power | +0.2 V input | 1.94 (slow_cold) | 2.25 | 2.55 (fast_hot) | mW | extracted pair |
| Input common mode vcm | zero input | 0.32 (slow_cold) | 0.47 | 0.59 (fast_hot) | V | schematic |
| Logic timing | 100 MHz, slow and fast corners, 5% derate | 0.35 setup, 0.15 hold | | | ns of slack | OpenROAD flow |

vcm comes from a replica of one follower, so that zero input gives the same control current at every corner. It moves from 0.32 V at slow_cold to 0.59 V at fast_hot, and the input driver must follow it. The 20 uA bias and the 100 MHz clock are not in the analog power.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, ±0.2 V each about vcm for full scale |
| vcm | output | input common mode, to be followed by the input driver |
| ibias | input | 20 uA sourced into the block's NMOS diode |
| clk | input | 100 MHz sample clock |
| code[11:0] | output | two's complement word, 2 MS/s |
| valid | output | one clock high with each new word |
| overload | output | the word's window held a ring difference above 20 states |
| test_phase_p[10:0], test_phase_n[10:0] | output | sampled taps as registered by the logic |
| rst_n | input | asynchronous reset of the logic, active low |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

After reset the logic loads each ring's phase from its first sample, so no false difference enters the filter, and it marks the first two words invalid. The third word, about 1.5 us after reset is released, is settled.

Both rings start from any supply ramp. Until the reference has started, the ring supply holds its pass device on, so vring rises with vdd and the rings start while the reference settles; vring then settles within about 600 ns of a 10 ns ramp. After a 1 us ramp to 1.62 V the rings oscillate within 29.9 ns (slow_cold, -40 C), and after a 10 ns ramp within 84.3 ns (tt, 85 C) (extracted ring pair, every CI corner).

Beyond full scale the control current stops at the follower's current source, so a ring cannot exceed about 87.5 MHz with one pin at vdd and the other at 0 V (fast_hot, -40 C). A difference above 20 states a sample can therefore only come from a fault, and the logic flags it with overload and saturates the word in the direction of the faster ring.

The gain no longer follows the supply. Before the ring supply, each ring swung rail to rail on vdd at a fixed control current, so a ±90 mV step at +0.36 V moved the input-referred level by 8.7 to 11.4 mV (17.9 to 20.3 dB), a gain change of 2.4 to 3.2% for 90 mV (psr bench, extracted ring pair, CI run of commit a2e161e). With the rings on vring, the same steps move vring by 0.82 to 1.18 mV and the input-referred level at +0.36 V by 0.33 to 2.59 mV (30.8 to 48.7 dB), at most 0.72% of the input for 90 mV, over three corners and three mismatch samples (CI run of commit 8b2a76d). What is left is largest at slow_cold, where the buffer's vcm replica moves 16.5 mV for 90 mV and the rings' curvature turns the common control-current shift into a difference. The steps stay inside 1.62 to 1.98 V. A 90 mV dip below 1.62 V at slow_cold fails 30 dB.

## Signal transfer

The word follows the input through the decimator and, in the open-loop mode, through the first difference, which averages the rings' frequency over one sample (a sinc of the 100 MHz rate, 0.01 dB at 1 MHz). Inside the closed loop the XOR count follows the input up to near the loop's 12 MHz crossing, so the decimator alone shapes the band. The figures below are from the decimators' equations (heltock/transfer.py, `make transfer`), not from a simulation.

| Mode | Decimator | Droop at 0.5 MHz | Droop at 1 MHz | Image of 0.3 MHz (1.7 MHz) | Image of 0.5 MHz (1.5 MHz) |
|---|---|---|---|---|---|
| open loop | sinc² by 50 | 1.82 dB | 7.84 dB | -30.8 dB | -20.9 dB |
| closed loop | sinc³ by 50 | 2.74 dB | 11.76 dB | -46.2 dB | -31.4 dB |

An input at 2 MHz - f folds onto f at the 2 MS/s word rate, so the band from 1 to 3 MHz must be kept out by the input's own filter. Near 1 MHz the image is attenuated only as much as the tone itself. A droop-correcting FIR belongs after the decimator, at 2 MS/s in the MCU, where a few taps flatten the band to 0.5 MHz.

Latency from the input to its word is the logic's pipeline plus the decimator's group delay. The open-loop logic takes 6 clocks from sample to word, and sinc² by 50 delays by 49 clocks, so about 555 ns including half a sample for the first difference. The closed loop adds the retiming (about 3.4 ns at tt) and a few clocks of the logic's registers to the 73.5 clocks of sinc³ by 50, so about 0.75 µs; the logic's exact pipeline depth is not yet stated here.

![Decimator transfer](signal_transfer.png)

Decimator gain of both modes against input frequency, from the equations (heltock/transfer.py). The shaded band from 1 to 3 MHz folds onto the 1 MHz passband.

## Closed-loop mode

heltock_cl_core uses the same rings, samplers, clock tree and ring supply. The two input pins drive the summing nodes through 28 kΩ of poly each, and an 11-unit DAC of 1.96 µA units, set by the ring supply's bandgap across the same poly, removes I_u·(2c - 11) of differential current, where c is the XOR count of the registered taps. Each node holds R_z and C to ground, and loop_gm turns their difference into opposite control currents of the rings. In lock the mean count is 5.5 + vd/(2·R_in·I_u), so full scale (±0.4 V) is 5.5 ± 3.64, 66% of the detector's range, and the gain does not depend on the rings. The pins sit at vcm_cl, about 0.8 V.

The mode is judged at tt so far (signoff/heltock_cl.toml, CI run of commit d95e8e8). On transistors at tt (extracted ring pair, other blocks schematic) the loop locks from its operating point at -0.36, -0.18, 0 and +0.18 V and draws 2.30 mW, but not at +0.36 V. The model, with the blocks' own figures at tt, gives 65.8 dB SNDR at -3 dBFS (the target is 66 dB), a crossing of 11.8 MHz with 37.5 degrees of margin, and recovers from ±1.5 V bursts with every word flagged or correct. After a supply ramp the loop does not yet lock on transistors, because the logic's settle output is not co-simulated there. The README lists the open items.

## Changes from the reference design

Heltock carries the all-digital VCO-based ADC of the 65 nm thesis (The design of an all-digital VCO-based ADC in a 65 nm CMOS technology, Linköping University, 2013; sections 5.1, 7.2.1 and 8.1) to SKY130 at 1.8 V. The reference samples one multiphase ring of PMOS cross-coupled cells with flip-flops and counts tap transitions with XOR gates, at 1 V and 572 MS/s. We changed the following, each for the reason given.

| Change | Reference | Heltock | Reason |
|---|---|---|---|
| Rings | one ring, single-ended input on the control | two 11-stage rings driven pseudo-differentially | the MCU's supply is noisy, and a supply step or an even-order bend of the tuning curve is common to both rings and cancels in their difference |
| Samplers | D flip-flops on each tap | a PMOS-input StrongARM latch with an SR latch on each differential tap | a decision that does not depend on the taps' rail swing, at their real crossing levels (0.25 to 0.65 V), within 2 ns |
| Supply | 1 V | 1.62 to 1.98 V | the MCU's core supply on SKY130, whose low-threshold devices need about 0.6 V at -40 C |
| Ring speed | 77 to 286 MHz at 572 MS/s, each tap's transitions counted by XOR | 22 to 62 MHz against a 100 MHz clock | each ring advances less than one period a sample, so the phase difference modulo 22 is exact and a bound on the control current keeps it so beyond full scale |
| Control | a voltage on the auxiliary PMOS gates | a current, mirrored into a diode of auxiliary units on the rings' rail | a gate drive referred to the rail rather than to ground, so the ring speed neither follows the supply one for one nor falls to its floor at slow_cold |
| Ring supply | the core supply | vring, 1.44 V from a bandgap-referenced regulator | a ring that swings rail to rail at a fixed current runs slower on a higher rail, so on vdd the gain followed the supply by about 3% for 90 mV |

## Plots

![Tuning curves](tuning_curves.png)

Tuning curves of both rings at the three CI corners, measured points and the fitted cubic of the model (model bench, first mismatch sample of each corner, CI run of commit 214abc2). Ring_p speeds up with the input, ring_n slows down.

![Output spectrum](spectrum.png)

Output spectrum of 4096 words for a -3 dBFS tone at 299.3 kHz, tt, first mismatch sample (model, CI run of commit 214abc2). The third harmonic near 898 kHz is the largest spur.

![Ring pair layout](ring_pair_layout.png)

The ring pair as drawn by layout/ring_pair.tcl (54.5 x 32.8 um). Ring_p's two rows lie above ring_n's mirror image, so stage k of both rings shares a column, with grounded shields between the rings. The rail of both rings is vring.
