* Comparator noise
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ngspice has no periodic noise analysis, so comparator_mv is an estimate from .noise at two DC
* states, the latch deciding and the latch in reset. It is the rms sum at X of the preamp noise and
* the latch noise divided by the preamp gain.

.param resetting=0

* Supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}

* DAC node and its dummy, both held at VREF through high-value poly
* The X array is driven from its bottom plates, as the DAC drives it. The bias resistors add the
* sampled kT/C of X and Y, about 35 uV together, which is left in.
vbottom bottom 0 dc 0 ac 1
XCX x bottom sky130_fd_pr__cap_mim_m3_1 w=74 l=74
XCY y 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XRX vref x 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRY vref y 0 sky130_fd_pr__res_high_po w=0.35 l=1000

* Latch clock through the product's gate, a nand2b of the clock and the enable
* The clock is held low, so the enable holds the latch deciding (high) or in reset (low).
vclock clocksource 0 0
vgate gatesource 0 {vdd*(1-resetting)}
rclock clocksource clockin 50
rgate gatesource gatein 50
xgate clockin gatein 0 0 vdd vdd clk sky130_fd_sc_hd__nand2b_1

* Comparator
xpre x y outp outn vdd 0 preamp
xlat outp outn clk q qb vdd 0 latch

* Standard-cell loads with estimated wire loads
xloadq q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
xloadqb qb 0 0 vdd vdd qbload sky130_fd_sc_hd__inv_1
cwireq q 0 2f
cwireqb qb 0 2f

.control
* Everything is saved, because a save list leaves .noise with no data.

* Measure the preamp gain from X
op
let clock_low = v(clk) / v(vdd)
set clock_decide = $&clock_low
let output_offset = v(outp) - v(outn)
set output_offset = $&output_offset
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn)) / abs(v(x))
set gain_x = $&gain

* Integrate the preamp output noise
* The whole band is taken, although the latch sees less of it.
noise v(outp, outn) vbottom dec 20 100 100g
let preamp = 1000 * onoise_total / $gain_x
set preamp_mv = $&preamp

* Integrate the reset noise of the latch node pairs
* An evaluation has no DC state, so the latch noise is estimated from the reset. Each node pair keeps
* its differential kT/C when the reset opens, and the integration then adds 4 gamma kT/(A C), about as
* much for an integration gain A near 2. Twice the reset noise in power, at unity gain to the latch
* input, covers both.
alterparam resetting=1
reset
op
let clock_high = v(clk) / v(vdd)
set clock_reset = $&clock_high
noise v(xlat.intp, xlat.intn) vbottom dec 20 100 100g
let reset_int = onoise_total
set reset_int = $&reset_int
noise v(xlat.regp, xlat.regn) vbottom dec 20 100 100g
let latch = 1000 * sqrt(2 * ($reset_int^2 + onoise_total^2))
set latch_mv = $&latch

* Combine at X, after checking the states and the results
let comparator = sqrt($preamp_mv^2 + ($latch_mv / $gain_x)^2)
let valid = ($gain_x gt 3) and ($gain_x lt 100) and ($clock_decide lt 0.05) and ($clock_reset gt 0.95)
let valid = valid and ($preamp_mv gt 0.01) and ($preamp_mv lt 10) and ($latch_mv gt 0.01) and ($latch_mv lt 100)
if valid
  echo "note: comparator_mv is an estimate from .noise, because ngspice has no periodic noise analysis"
  echo "preamp gain $gain_x, preamp $preamp_mv mV rms at X, latch $latch_mv mV rms at its input"
  echo "preamp output offset $output_offset V"
  echo "comparator_mv = $&comparator"
else
  echo "error: noise bench state or result out of range, gain $gain_x, clock at $clock_decide and $clock_reset of VDD"
end
.endc
.end
