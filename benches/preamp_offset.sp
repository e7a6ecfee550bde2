Preamplifier input offset at the DAC node

.include $ROOT/circuits/preamp.sp

* Supply and reference
VDD vdd 0 {vdd}
VREF vref 0 {vref}

* INN held at VREF, INP swept about it, each through the reset switch's resistance
VDIFF inp_src vref dc 0
RINP inp_src inp 600
RINN vref inn 600

* Preamplifier
XPRE inp inn outp outn vdd 0 preamp

* Latch input pair in reset as the load, its tail off and its integration nodes precharged
XLATP vdd outp latch_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLATN vdd outn latch_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLATTAIL latch_tail 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.control
save inp inn outp outn vdd i(VDD)

* Sweep the difference by 0.1 mV steps over +-50 mV
dc VDIFF -0.05 0.05 1e-4
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let slope = deriv(output) / deriv(input)
let last = length(output) - 1

* Find the crossing only where the output changes sign across the sweep
* A dead or stuck preamplifier never crosses, and then the figure reads 1000 mV so the row fails.
let valid = (output[0] lt 0) and (output[last] gt 0)
if valid
  meas dc crossing_v find input when output=0
  meas dc gain find slope when output=0
  meas dc supply_a find i(VDD) when output=0
  let offset_mv = 1000 * abs(crossing_v)
  let valid = (gain gt 3) and (gain lt 100)
end

* Report the offset, with the gain and supply current at the crossing
if valid
  echo "preamp gain $&gain, supply $&supply_a A at the crossing"
  echo "offset_mv = $&offset_mv"
else
  echo "error: preamp output does not cross zero with a gain between 3 and 100 over +-50 mV"
  echo "offset_mv = 1000"
end
.endc
.end
