Array ratio, DAC to sampling capacitance

.include $ROOT/circuits/carray.sp

* X held at VREF, every other plate at ground, each through 50 Ohm
VX x_src 0 dc {vref}
RX x_src x 50
VDAC dac_src 0 dc 0 ac 1
RDAC dac_src dac 50
VBP bp_src 0 dc 0 ac 0
RBP bp_src bp 50

* B9 to B0 and BT switch together
XARR x bp dac dac dac dac dac dac dac dac dac dac dac 0 carray

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let dac_re = real(i(vx))
let dac_im = imag(i(vx))
alter @vdac[acmag] = 0
alter @vbp[acmag] = 1
ac lin 1 1meg 1meg
let bp_re = real(i(vx))
let bp_im = imag(i(vx))
let dac_re = ac1.dac_re
let dac_im = ac1.dac_im
wrdata array_ratio.txt dac_re dac_im bp_re bp_im
.endc
.end
