Sampling switch on-resistance at full scale

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/hvswitch_wells.sp
.include $ROOT/circuits/carray.sp

* Supplies, ramped from zero, VDD through the resistance of its grid
* With an ideal VDD source the time step collapsed at a clock edge of the switch's doubler.
VDD vdd_src 0 pwl(0 0 100n {vdd})
RDD vdd_src vdd 1
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref 10

* Clock from power-up through the clock buffers, rising edges at 10 ns + k * 62.5 ns
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
RCLK clk_src clk 50
XCLK1 clk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
XCLK2 clka 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* TRACK from F0 to F4 of each conversion, R0 at 760 ns + n * 1 us, through the control-line buffer
VTRACK track_src 0 pulse(0 {vdd} 790.75n 1n 1n 249n 1u)
RTRACK track_src track_in 50
XBTRACK track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* Pin at full scale through 50 Ohm
VIN vin_src 0 dc 8.19
RIN vin_src vin 50

* Switch, its wells and the array's sampling side, with X held through the reset switch's resistance
XSW vin bp track clki vdd 0 hvswitch
XSWWELLS vin bp 0 hvswitch_wells
XARR x bp 0 0 0 0 0 0 0 0 0 0 0 0 carray
RX x vref 600

* Test load of about 100 uA at full scale
* It also empties BP between samples, so the second window tracks from ground as a conversion does.
RLOAD bp 0 82k

.control
set wr_singlescale
set wr_vecnames
save vin bp track clki xsw.gate xsw.top xsw.bottom xsw.pump
tran 0.1n 2050n

* Average over one clock period at the end of the second tracking window
let drop = v(vin) - v(bp)
meas tran drop_v avg drop from=1975n to=2037.5n
meas tran bp_v avg v(bp) from=1975n to=2037.5n
let ron_ohm = drop_v / (bp_v / 82k)
print bp_v ron_ohm
wrdata switch_on.txt v(vin) v(bp) v(track) v(xsw.gate) v(xsw.top) v(xsw.bottom) v(xsw.pump)
.endc
.end
