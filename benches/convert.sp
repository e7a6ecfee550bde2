Carvolt whole converter, reset, calibration and five DC levels

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp
.include $ROOT/circuits/carvolt.sp

.model carvolt_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/carvolt_ctrl_cosim.vvp"] delay=0.1n

* Timing
* Rising clock edges fall at 10 ns + k * 62.5 ns. Reset is released at a falling edge,
* so R0 of conversion n lies at 760 ns + n * 1 us. Conversions 0 to 3 calibrate.
.param tclk=62.5n
.param tr0=760n

* Supplies and reference, ramped from zero with RST_N low as at power-up
* Held at DC from time zero, the whole converter has no operating point that ngspice finds at every corner.
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Clock and reset
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 728.25n 0 729.25n {vdd})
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
tran 1n 9800n

* Supply current over the five conversions
meas tran idd_avg avg i(VDD) from=4760n to=9760n
let idd_ua = -idd_avg*1e6
print idd_ua

* Codes, read by the post script
wrdata convert.txt done calibrating dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vin_src
.endc
.end
