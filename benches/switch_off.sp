Sampling switch turn-off from full scale

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/hvswitch_wells.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp

* Supplies, ramped from zero, VDD through the resistance of its grid
* With an ideal VDD source the time step collapsed at a clock edge of the switch's doubler.
VDD vdd_src 0 pwl(0 0 100n {vdd})
RDD vdd_src vdd 1

* Clock from power-up through the clock buffers, rising edges at 10 ns + k * 62.5 ns
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
RCLK clk_src clk 50
XCLK1 clk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
XCLK2 clka 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* TRACK from F0 to F4 and HOLD from R5 to R0, R0 at 760 ns + n * 1 us, through the control-line buffers
VTRACK track_src 0 pulse(0 {vdd} 790.75n 1n 1n 249n 1u)
RTRACK track_src track_in 50
XBTRACK track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
VHOLD hold_src 0 pulse(0 {vdd} 1072n 1n 1n 686.5n 1u)
RHOLD hold_src hold_in 50
XBHOLD hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* Pin at full scale through 50 Ohm
VIN vin_src 0 dc 8.19
RIN vin_src vin 50

* Switch, its wells, the hold pair with CAL off, and the array with its bottom plates at ground
* X floats from R4 on in a conversion. Here 1 MOhm to VREF gives it a DC path, with a time constant
* of about 11 us, far longer than the turn-off.
XSW vin bp track clki vdd 0 hvswitch
XSWWELLS vin bp 0 hvswitch_wells
XHC bp hold 0 0 holdcal
XARR x bp 0 0 0 0 0 0 0 0 0 0 0 0 carray
VREF vref 0 dc {vref}
RX x vref 1meg

.control
set wr_singlescale
set wr_vecnames
save vdd vin bp track hold x xsw.gate
tran 0.1n 2100n

* Turn-off after the second sample, from F4 at 2041.25 ns to R5 at 2072.5 ns
meas tran bp_f4_v find v(bp) at=2041.25n
meas tran bp_r5_v find v(bp) at=2072.5n
meas tran vdd_v find v(vdd) at=2041.25n
let half = vdd_v / 2
meas tran off_2v_s trig v(track) val=$&half td=2030n fall=1 targ v(bp) val=2 td=2030n fall=1
let off_2v_ns = off_2v_s * 1e9
print bp_f4_v bp_r5_v off_2v_ns
wrdata switch_off.txt v(vin) v(bp) v(track) v(hold) v(x) v(xsw.gate)
.endc
.end
