# Heltock

Heltock is a VCO-based ADC channel for a SKY130 microcontroller. It converts a differential input of up to ±0.4 V peak about an on-chip common mode into 12-bit words at 2 MS/s, for a 1 MHz band, from a 1.62 to 1.98 V supply over -40 to 85 C. Two 11-stage rings of PMOS cross-coupled delay cells are driven pseudo-differentially by a PMOS source-follower buffer that works in current, 22 StrongARM samplers take every tap at 100 MHz, and the logic decodes each ring's phase, takes its first difference modulo 22, subtracts the rings and decimates by 50 with a sinc² filter.

```
 vinp ─┐                  ┌─ ring_p (11 stages) ─ 11 taps ─┐
       ├─ input_buffer ───┤                                 ├─ 22 samplers ─ phase_p, phase_n ─ heltock_dsp ─ code[11:0], valid, overload
 vinn ─┘  vcm, ibias      └─ ring_n (11 stages) ─ 11 taps ─┘        ▲
          ctrlp, ctrln                                         clock_tree ◄─ clk (100 MHz)
```

## Results

RESULTS_TABLE

## Set-up

Two commands do all of it on a fresh machine of this kind (Debian with the open EDA tools and the SKY130 PDK under `$PDK_ROOT`):

```
make            # lint and compile the RTL, build the co-simulation image, assemble the netlist
bash .ci/run    # install what is missing, build, run the tests, then signoff on every configuration
```

`make sim BENCH=whole CORNER=tt` runs one bench at one corner while designing. `make test` runs the measurement tests (pytest) and the Icarus logic testbench.

The project needs `signoff`, the sign-off command of this workplace, on the PATH. CI runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row.

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| input_buffer | spice/input_buffer.spice | vinp vinn ibias vcm ctrlp ctrln vdd vss | NMOS bias diode, replica vcm generator, PMOS followers in their own wells, poly resistors into degenerated NMOS mirrors, control diodes at vdd |
| ring_pair | spice/ring_pair.spice | ctrlp ctrln tp0..tp10 tpb0..tpb10 tn0..tn10 tnb0..tnb10 vdd vss | two 11-stage rings of PMOS cross-coupled cells, auxiliary PMOS on the control lines |
| sampler | spice/sampler.spice | inp inn clk q qb vdd vss | StrongARM latch, buffer inverters, NAND SR latch |
| clock_tree | spice/clock_tree.spice | clk ck0..ck21 clk_logic vdd vss | four-inversion tree, balanced, one leaf for the logic |
| heltock_core | spice/heltock_core.spice | vinp vinn ibias vcm clk qp0..qp10 qn0..qn10 clk_logic vdd vss | the four blocks joined; included by the benches, never listed as a cell |
| heltock_dsp | rtl/heltock_dsp.sv | clk rst_n phase_p[10:0] phase_n[10:0] code[11:0] valid overload test_phase_p[10:0] test_phase_n[10:0] | decode, modulo-22 difference, subtraction, sinc² by 50, 12-bit word |

The logic registers the latch outputs on the falling clock edge. The word is the sinc² output (DC gain 2500) times 7/128, rounded and saturated, so the widest ring span that the rows allow (85 against 20 MHz) still fits in 12 bits.

## Benches

| Bench | Deck | What it prints | Corners | CPU a run |
|---|---|---|---|---|
BENCH_TABLE

Every bench loads a block with its real next stage. The rings carry the 22 samplers clocked through the clock tree, and each sampler output drives the D-pin gate pair of a sky130_fd_sc_hd__dfxtp_1 and its wire. The clock comes through 50 Ω with 100 ps edges, and the inputs through 1 kΩ from sources that float on vcm. In the whole bench the RTL runs in the same ngspice run through d_cosim with Icarus.

## Views

| View | Path | Tested by |
|---|---|---|
| Schematics (SPICE) | spice/ | every bench, with junction areas and estimated wire loads |
| RTL | rtl/heltock_dsp.sv | Icarus testbench, Verilator lint, Yosys synthesis check, whole bench |
| Layout | none yet | not built |
| Model | none yet | not built |

## Documents

- doc/design_review.rst: the review's failing cases, their fixes and what covers them.
- doc/design_notes.md: design failures met, with cause and fix.
