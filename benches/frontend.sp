Carvolt front end, coherent sine near 490 kHz, 128 samples

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp

* Tight tolerances, because the spurs sit 60 to 70 dB under the carrier
.options reltol=1e-4 vntol=1u abstol=1p

* Timing
* Rising clock edges fall at 10 ns + k * 62.5 ns, so R0 of conversion n lies at 10 ns + n * 1 us.
* Three conversions let the switch and the reset gate supply start, and 128 follow.
.param tclk=62.5n

* Supplies and reference
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Input, 63 cycles in 128 samples
VIN vin_src 0 sin(4.0 3.8 {63e6/128} 0 0 0)
RIN vin_src vin 50

* Clock
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
XCLK clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* Control lines as the controller sets them
* TOPRST from R15 to R4, HOLD from R5 to R0, TRACK from F0 to F4.
VTOP top_src 0 pulse({vdd} 0 259.5n 1n 1n 686.5n 1u)
VHOLD hold_src 0 pulse({vdd} 0 9.5n 1n 1n 311.5n 1u)
VTRACK track_src 0 pulse(0 {vdd} 40.75n 1n 1n 249n 1u)
XBTOP top_src 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
XBHOLD hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
XBTRACK track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* Front end, with the DAC held at its reset code
XSW vin bp track clki vdd 0 hvswitch
XHC bp hold 0 0 holdcal
XARR x bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt carray
XDRV x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 0 0 0 0 0 0 0 0 0 toprst clki vref vdd 0 dacdrv
XPRE x y outp outn vdd 0 preamp

* Latch as the preamp's load, held in reset
XLAT outp outn vdd q qb vdd 0 latch

.control
set wr_singlescale
set wr_vecnames
save x y hold
tran 1n 131.5u
wrdata frontend.txt hold x y
.endc
.end
