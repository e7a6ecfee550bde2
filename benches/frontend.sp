Carvolt front end, coherent sine near 490 kHz, 128 samples

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/hvswitch_wells.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp

* Default tolerances and a 10 ns maximum step
* About 60 % of the time steps fall within 4 ns of a clock edge, where the doublers in hvswitch and dacdrv
* switch. The design notes compare this with a run at tighter tolerance. KLU takes a sixth off the run
* on the extracted core and steps exactly as the default solver does. Device bypass takes another third
* off and reads the SFDR 1.3 dB lower at tt, so the figure errs low, and CI's CPU budget needs the time.
.options reltol=1e-3 vntol=1u abstol=1p klu bypass=1

* Timing
* Rising clock edges fall at 10 ns + k * 62.5 ns, so R0 of conversion n lies at 10 ns + n * 1 us.
* Conversion 0 lets the switch and the reset gate supply start, and conversions 1 to 128 are read.
.param tclk=62.5n

* Input and DAC codes
* Each conversion puts on the DAC, from R5 to R15, the code that its input at R4 should give,
* so X ends within a few LSB of VREF as at the end of a search. The search order does not matter
* here, because X floats from R4 on and only its charge counts. Conversion 0 keeps the reset code.
.include $ROOT/benches/frontend_codes.inc

* Supplies and reference
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Input sine
VIN vin_src 0 sin({vin_mid} {vin_amp} {fin} 0 0 0)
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

* DAC code buffers
XBD9 d9_src 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
XBD8 d8_src 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
XBD7 d7_src 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
XBD6 d6_src 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
XBD5 d5_src 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
XBD4 d4_src 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
XBD3 d3_src 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
XBD2 d2_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
XBD0 d0_src 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

* Front end
XSW vin bp track clki vdd 0 hvswitch
XSWWELLS vin bp 0 hvswitch_wells
XHC bp hold 0 0 holdcal
XARR x bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 carray
XDRV x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 toprst clki vref vdd 0 dacdrv
XPRE x y outp outn vdd 0 preamp

* Latch as the preamp's load, held in reset
XLAT outp outn vdd q qb vdd 0 latch

.control
set wr_singlescale
set wr_vecnames
save toprst x y d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
tran 1n 128.96u 0 10n
wrdata frontend.txt toprst x y d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
