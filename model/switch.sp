Carvolt model, switch on-resistance over the input range

* The switch's well junctions, written from its drawing, sit beside the extracted switch
.include $ROOT/circuits/hvswitch_wells.sp

* Supplies from zero, VDD through the resistance of its grid
VDD vdd_src 0 pwl(0 0 100n {vdd})
RDD vdd_src vdd 1
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref 10

* Clock from power-up through the clock buffers, rising edges at 10 ns + k * 62.5 ns
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
RCLK clk_src clk 50
XCLK1 clk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
XCLK2 clka 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* HOLD from R5 to R0 and TRACK from F0 to F4, R0 at 760 ns + n * 1 us
VHOLD hold_src 0 pulse({vdd} 0 759.5n 1n 1n 311.5n 1u)
VTRACK track_src 0 pulse(0 {vdd} 790.75n 1n 1n 249n 1u)
XBHOLD hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
XBTRACK track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* Pin levels, each set 400 ns before R0 while the switch is off
* Window 0 lets the boost start. Windows 1 to 5 are measured.
VIN vin_src 0 pwl(0 7.8 1360n 7.8 1380n 7.8 2360n 7.8 2380n 0.2 3360n 0.2 3380n 2.1
+ 4360n 2.1 4380n 4.0 5360n 4.0 5380n 5.9)
RIN vin_src vin 50

* Test load of 100 uA late in each window, once BP has settled
ILOAD bp 0 pulse(0 100u 910n 1n 1n 90n 1u)

* Switch, its wells, the hold device and the array's sampling side
* X is held at VREF through the reset switch's resistance.
XSW vin bp track clki vdd 0 hvswitch
XSWWELLS vin bp 0 hvswitch_wells
XHC bp hold 0 0 holdcal
XARR x bp 0 0 0 0 0 0 0 0 0 0 0 0 carray
RX x vref 600

.options klu

.control
save vin bp
tran 1n 6050n 0 10n

* Average the drop over the last 50 ns of each load pulse
let drop = v(vin) - v(bp)
meas tran ron_ohm_1 avg drop from=1950n to=2000n
meas tran ron_ohm_2 avg drop from=2950n to=3000n
meas tran ron_ohm_3 avg drop from=3950n to=4000n
meas tran ron_ohm_4 avg drop from=4950n to=5000n
meas tran ron_ohm_5 avg drop from=5950n to=6000n
meas tran level_1 avg v(vin) from=1950n to=2000n
meas tran level_2 avg v(vin) from=2950n to=3000n
meas tran level_3 avg v(vin) from=3950n to=4000n
meas tran level_4 avg v(vin) from=4950n to=5000n
meas tran level_5 avg v(vin) from=5950n to=6000n

* Rise of BP from 2 V to 6 V at the start of window 1
meas tran rise_start when v(bp)=2 rise=1 td=1760n
meas tran rise_end when v(bp)=6 rise=1 td=1760n
let bp_slew = 4 / (rise_end - rise_start)
print bp_slew
foreach n 1 2 3 4 5
  let value = ron_ohm_$n / 100u
  echo "ron_ohm_$n = $&value"
  let value = level_$n
  echo "ron_level_$n = $&value"
end
.endc
.end
