Carvolt model, DAC reference step at the MSB trial

* Supplies from zero and VREF through its source impedance
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Clock from power-up, which also starts the reset gate's doubler
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
RCLK clk_src clk 50
XCLK1 clk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
XCLK2 clka 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* TOPRST falls at R4 and the MSB trial starts at R5 of the conversion from 760 ns
* The input is zero, so X starts at VREF and the trial lifts it by half of VREF. The MSB falls at
* 1105 ns, and once it has reached ground every other group rises at 1125 ns, which keeps X within
* its range in a conversion and shows each driver's high level 30 ns later, when a decision is taken.
VTOP top_src 0 pwl(0 0 100n {vdd} 1009.5n {vdd} 1010.5n 0)
VD9 d9_src 0 pwl(0 0 1072n 0 1073n {vdd} 1105n {vdd} 1106n 0)
VDL low_src 0 pwl(0 0 1125n 0 1126n {vdd})
XBTOP top_src 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
XBD9 d9_src 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
XBD8 low_src 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
XBD7 low_src 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
XBD6 low_src 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
XBD5 low_src 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
XBD4 low_src 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
XBD3 low_src 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
XBD2 low_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
XBD1 low_src 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
XBD0 low_src 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

* Array, drivers and comparator as in a conversion, BP held at ground
XARR x 0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 carray
XDRV x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 toprst clki vref vdd 0 dacdrv
XPRE x y outp outn vdd 0 preamp
XLAT outp outn vdd q qb vdd 0 latch

.options klu

.control
save vref x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d9
tran 0.1n 1165n 0 1n

* Take the drop and its settling from the trial's D9 edge
* The droop's area over its peak is its time constant for an exponential recovery.
meas tran vref_before avg v(vref) from=1060n to=1072n
meas tran vref_low min v(vref) from=1072n to=1104n
let vref_step = vref_before - vref_low
let droop = vref_before - v(vref)
meas tran vref_area integ droop from=1072n to=1104n

* Take the offset that the reset switches leave on X against Y, and the MSB's lift of X
meas tran x_before avg v(x) from=1060n to=1072n
meas tran y_before avg v(y) from=1060n to=1072n
meas tran x_after avg v(x) from=1099n to=1104n
let sampling_offset = x_before - y_before
let x_step = x_after - x_before
print vref_step vref_area x_step sampling_offset

* Take each group's high level once its driver has settled
meas tran dac_level_b9 avg v(b9) from=1099n to=1104n
foreach group b8 b7 b6 b5 b4 b3 b2 b1 b0
  meas tran dac_level_$group avg v($group) from=1155n to=1160n
end
.endc
.end
