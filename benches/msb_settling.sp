MSB trial settling at X, drivers and array from power-up

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp

* Tolerance tight enough for a 0.5 mV band on X at 1.7 V
.options reltol=1e-4

* Timing
* Rising clock edges fall at 10 ns + k * 62.5 ns. TOPRST falls at R4, 760 ns in, after the reset gate
* supply has run for 0.75 us, and D9 rises at R5. The bench ends 62 ns after R5, just before R6.
.param tclk=62.5n
.param tr4=760n
.param tr5={tr4+tclk}

* Supplies and reference, ramped from zero
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Clock from power-up
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
XCLK clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2

* Control lines as the controller sets them, each through its line buffer
VTOP top_src 0 pwl(0 0 100n {vdd} {tr4+0.35n} {vdd} {tr4+0.65n} 0)
RTOP top_src top_in 50
XBTOP top_in 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
VD9 d9_src 0 pwl(0 0 {tr5+0.35n} 0 {tr5+0.65n} {vdd})
RD9 d9_src d9_in 50
XBD9 d9_in 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
XBD8 0 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
XBD7 0 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
XBD6 0 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
XBD5 0 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
XBD4 0 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
XBD3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
XBD2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
XBD1 0 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
XBD0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

* Drivers on the array, HOLD high so BP stays grounded, CAL off
XHC bp vdd 0 0 holdcal
XARR x bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 carray
XDRV x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 toprst clki vref vdd 0 dacdrv

* Preamp input pair as the load of X and Y, its tail and loads near their operating point
XMINP outn x tail 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMINN outp y tail 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
RTAIL tail 0 15k
RLOADP vdd outp 29k
RLOADN vdd outn 29k

.control
set wr_singlescale
set wr_vecnames
save d9 x y vref vdd toprst b9 xdrv.resetg
tran 0.1n 884.5n 0 0.2n
let resetg = v(xdrv.resetg)
wrdata msb_settling.txt d9 x y vref vdd toprst b9 resetg
.endc
.end
