Carvolt reset asserted in the middle of tracking, full scale on the pin

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/hvswitch_wells.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp
.include $ROOT/circuits/carvolt.sp

.options klu bypass=1

.model carvolt_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/carvolt_ctrl_cosim.vvp"] delay=0.1n

* Timing
* Rising clock edges fall at 10 ns + k * 62.5 ns, and R0 of conversion n lies at 760 ns + n * 1 us.
* Conversions 0 to 3 calibrate and conversion 4 tracks from F0 at 4791.25 ns to F4 at 5041.25 ns.
* Reset falls 150 ns into that window and is released at the falling edge at 5416.25 ns, so the
* next calibration opens CAL at 5603.75 ns and raises HOLD at 5885 ns.
.param tclk=62.5n
.param tassert=4941.25n
.param trelease=5416.25n

* Supplies and reference, ramped from zero with RST_N low
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Clock and reset
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 603.25n 0 604.25n {vdd} {tassert-0.5n} {vdd} {tassert+0.5n} 0
+ {trelease-0.5n} 0 {trelease+0.5n} {vdd})
RRST rst_src rst_n 50

* Full scale on the pin through its source impedance
VIN vin_src 0 8.19
RIN vin_src vin 50

* Converter
XDUT vin vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done calibrating vdd 0 carvolt

.control
save i(VIN) vdd xdut.hold xdut.cal xdut.track xdut.bp xdut.xsw.gate
tran 1n 6000n 0 10n

* Preset every measure, because a failed meas keeps the old value
let switch_off = -1
let hold_on = -1
let cal_on = -1
let pin_peak = -1
let track_off = -1

* Time the switch's turn-off and the first rise of HOLD or CAL after reset
* The switch counts as off once its gate is less than 0.5 V above BP.
* Reset falls at 4941.25 ns, as tassert above gives.
let switch_vgs = v(xdut.xsw.gate) - v(xdut.bp)
let hold_level = v(xdut.hold) - 0.5 * v(vdd)
let cal_level = v(xdut.cal) - 0.5 * v(vdd)
let track_level = v(xdut.track) - 0.5 * v(vdd)
meas tran switch_off when switch_vgs=0.5 fall=1 td=4941.25n
meas tran hold_on when hold_level=0 rise=1 td=4941.25n
meas tran cal_on when cal_level=0 rise=1 td=4941.25n
meas tran track_off when track_level=0 fall=1 td=4941.25n

* Take the peak pin current from reset to the next calibration's window
let pin_current = -i(VIN)
meas tran pin_peak max pin_current from=4941.25n to=5600n

if switch_off < 0 | hold_on < 0 | cal_on < 0 | pin_peak < 0 | track_off < 0
  echo "error: a reset measure failed, switch off $&switch_off, HOLD $&hold_on, CAL $&cal_on, pin $&pin_peak"
else
  let first_on = hold_on
  if cal_on < hold_on
    let first_on = cal_on
  end
  let overlap = switch_off - first_on
  if overlap < 0
    let overlap = 0
  end
  let overlap_ns = overlap * 1e9
  let pin_peak_ma = pin_peak * 1e3
  let off_after_ns = (switch_off - track_off) * 1e9
  let clear_ns = (first_on - switch_off) * 1e9
  echo "TRACK falls at $&track_off s, the switch is off $&off_after_ns ns later"
  echo "HOLD or CAL first rises $&clear_ns ns after the switch is off"
  echo "reset_overlap_ns = $&overlap_ns"
  echo "reset_pin_peak_ma = $&pin_peak_ma"
end
.endc
.end
