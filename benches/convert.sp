Carvolt whole converter, reset, calibration and five DC levels

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/hvswitch_wells.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp
.include $ROOT/circuits/carvolt.sp

* KLU and device bypass
* Bypass skips the model evaluation of a device whose terminals barely moved. Here it reads the same
* codes and supply current in about a third less CPU time, but the frontend bench cannot use it.
.options klu bypass=1

.model carvolt_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/carvolt_ctrl_cosim.vvp"] delay=0.1n

* Timing
* Rising clock edges fall at 10 ns + k * 62.5 ns. Reset is released at the falling edge at
* 603.75 ns, and the controller's synchroniser holds it over the next two rising edges, so R0 of
* conversion n lies at 760 ns + n * 1 us. Conversions 0 to 3 calibrate.
.param tclk=62.5n
.param tr0=760n

* The clock runs from power-up. make sim CLOCK=release moves its start to 634.5n, so that its
* first rising edge is the first after reset release.
.param clock_start=9.5n

* make sim RELEASE=edge moves the release to 0.1 ns before the rising edge at 635 ns, where the
* synchroniser's first stage may take it one edge later and every conversion moves by a cycle.
.param release=603.75n

* Supplies and reference, ramped from zero with RST_N low, as the product powers up
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Clock and reset
VCLK clk_src 0 pulse(0 {vdd} {clock_start} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {release-0.5n} 0 {release+0.5n} {vdd})
RRST rst_src rst_n 50

* Input levels
* Each level is set 400 ns before R0 of its conversion, while the switch is off.
VIN vin_src 0 pwl(0 7.8
+ {tr0+5u-400n} 7.8 {tr0+5u-380n} 0.2
+ {tr0+6u-400n} 0.2 {tr0+6u-380n} 5.9
+ {tr0+7u-400n} 5.9 {tr0+7u-380n} 2.1
+ {tr0+8u-400n} 2.1 {tr0+8u-380n} 4.0)
RIN vin_src vin 50

* Converter
XDUT vin vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done calibrating vdd 0 carvolt

* Output loads
CL9 dout9 0 10f
CL8 dout8 0 10f
CL7 dout7 0 10f
CL6 dout6 0 10f
CL5 dout5 0 10f
CL4 dout4 0 10f
CL3 dout3 0 10f
CL2 dout2 0 10f
CL1 dout1 0 10f
CL0 dout0 0 10f
CLD done 0 10f
CLC calibrating 0 10f

.control
set wr_singlescale
set wr_vecnames
save vin_src done calibrating dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 i(VDD)
+ xdut.toprst xdut.compi xdut.d9 xdut.d8 xdut.d7 xdut.d6 xdut.d5 xdut.d4 xdut.d3 xdut.d2 xdut.d1 xdut.xdrv.resetg
+ xdut.x xdut.y
tran 1n 9800n 0 10n

* Supply current over the five conversions
meas tran idd_avg avg i(VDD) from=4760n to=9760n
let idd_ua = -idd_avg*1e6
print idd_ua

* Codes, raw codes, the reset gate and the DAC node, read by the post script
let toprst = v(xdut.toprst)
let comp = v(xdut.compi)
let d9 = v(xdut.d9)
let d8 = v(xdut.d8)
let d7 = v(xdut.d7)
let d6 = v(xdut.d6)
let d5 = v(xdut.d5)
let d4 = v(xdut.d4)
let d3 = v(xdut.d3)
let d2 = v(xdut.d2)
let d1 = v(xdut.d1)
let resetg = v(xdut.xdrv.resetg)
let x = v(xdut.x)
let y = v(xdut.y)
wrdata convert.txt done calibrating dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vin_src
+ toprst comp d9 d8 d7 d6 d5 d4 d3 d2 d1 resetg x y
.endc
.end
