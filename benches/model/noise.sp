Heltock model: noise of one delay cell biased at its switching point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ring_cell.spice
.include $ROOT/benches/common/logic_pin.spice

* The extracted ring pair is flat, so the delay cell comes from the schematic
* and each of its outputs carries a tap net's extracted wiring as a plain
* capacitor. heltock.characterise sets the control voltage, the wiring and
* the ring rail, all as found in its sweep of the core.
.param ctrl = 1.0
.param cwire = 6f
.param rail = 1.8

* KLU gives wrong .noise results in this ngspice.
.options sparse

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vrail rail 0 {rail}
vlogic vdd_logic 0 {vdd}
vctrl ctrl_source 0 {ctrl}
rctrl ctrl_source ctrl 1k noisy=0

* CELL UNDER TEST
* The source resistors are noiseless: the stage before adds its noise in
* its own transition. vtrim takes out the cell's own offset.
vbias bias 0 0.7
vtrim bias trim 0
rbias_p bias inp 1k noisy=0
rbias_n trim inn 1k noisy=0
xcell inp inn outp outn ctrl rail 0 ring_cell

* NEXT STAGES AND TAP LOADS
xnext outp outn nextp nextn ctrl rail 0 ring_cell
xlast nextp nextn lastp lastn ctrl rail 0 ring_cell
croute_p outp 0 8f
croute_n outn 0 8f
cwire_p outp 0 {cwire}
cwire_n outn 0 {cwire}
croute_nextp nextp 0 8f
croute_nextn nextn 0 8f
cwire_nextp nextp 0 {cwire}
cwire_nextn nextn 0 {cwire}
xsample outp outn vdd q qb vdd 0 sampler
xpin_q q vdd_logic 0 logic_pin
xsample_next nextp nextn vdd q_next qb_next vdd 0 sampler
xpin_q_next q_next vdd_logic 0 logic_pin

* OUTPUT IMPEDANCE PROBE AND NOISE REFERENCE
iprobe outn outp dc 0 ac 1
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SWITCHING POINT
* Inputs and outputs at one level, where the cell's transfer crosses the
* unity line, with the offset trimmed so that the outputs balance. The
* mismatched cell has a gain above ten there, so the two are found in turn,
* each sweep five times narrower than the one before. A measure that misses
* its sweep keeps its old value, which the balance check below catches.
let level = 0.7
let offset = 0
let width = 0.2
repeat 4
  let low = offset - width
  let high = offset + width
  let step = width / 50
  dc vtrim $&low $&high $&step
  meas dc trimmed when v(outp)=v(outn)
  let offset = trimmed
  alter vtrim dc = $&offset
  let low = max(level - 3 * width, 0.05)
  let high = level + 3 * width
  let step = width / 20
  dc vbias $&low $&high $&step
  meas dc crossing when v(outp)=v(bias)
  let level = crossing
  alter vbias dc = $&level
  let width = width / 5
end
op
let balance = abs(v(outp) - v(outn))
echo "switching_v = $&level"
echo "trim_v = $&offset"
echo "balance_v = $&balance"
if balance > 0.01
  echo "ERROR: the cell does not balance at its switching point"
  quit 1
end

* OUTPUT IMPEDANCE AND NOISE
ac dec 20 1e6 1e11
let z_real = real(v(outp) - v(outn))
let z_imag = imag(v(outp) - v(outn))
wrdata impedance.txt z_real z_imag
noise v(outp, outn) vreference dec 20 1e6 1e11
* The spectrum is the plot before the integrated noise.
setplot previous
let density = onoise_spectrum
wrdata noise.txt density
.endc
.end
