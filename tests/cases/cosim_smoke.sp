Controller co-simulation smoke test

* Run from the project root, where the d_cosim path below is valid.
* With comp held high every trial is rejected, so each calibration code is 0,
* which the controller refuses four times and then keeps four times. The
* correction is -64 and the first result is 64 (dout[6] alone).
* Reset is released two rising edges before R0 of the first conversion, as the
* controller's synchroniser takes it.

.param vdd=1.8

* Clock, reset and comparator
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 125n 0 126n {vdd})
vcomp comp 0 {vdd}

* Controller through Icarus
ain [clk rst_n comp] [clk_d rst_n_d comp_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.1n fall_delay=0.1n

actrl [clk_d rst_n_d comp_d]
+ [dac0_d dac1_d dac2_d dac3_d dac4_d dac5_d dac6_d dac7_d dac8_d dac9_d
+  toprst_d hold_d track_d cal_d latch_en_d
+  dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d
+  done_d calibrating_d] controller
.model controller d_cosim simulation="ivlng"
+ sim_args=["build/rtl/carvolt_ctrl_cosim.vvp"] delay=0.1n

aout [dac6_d dac9_d toprst_d hold_d track_d cal_d dout6_d done_d calibrating_d]
+ [dac6 dac9 toprst hold track cal dout6 done calibrating] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

.control
tran 0.1n 9.4u

* Preset every measure, because a failed meas keeps the old value
foreach name hold_fall cal_rise toprst_fall cal_fall hold_rise dac9_rise dac9_fall dac6_fall toprst_rise calibrating_fall track_rise track_fall done_rise dout6_rise done_fall
  let $name = -1
end

* Measure the first edge of each signal after reset is released
meas tran hold_fall when v(hold)=0.9 fall=1 td=130n
meas tran cal_rise when v(cal)=0.9 rise=1 td=130n
meas tran toprst_fall when v(toprst)=0.9 fall=1 td=130n
meas tran cal_fall when v(cal)=0.9 fall=1 td=130n
meas tran hold_rise when v(hold)=0.9 rise=1 td=130n
meas tran dac9_rise when v(dac9)=0.9 rise=1 td=130n
meas tran dac9_fall when v(dac9)=0.9 fall=1 td=130n
meas tran dac6_fall when v(dac6)=0.9 fall=1 td=130n
meas tran toprst_rise when v(toprst)=0.9 rise=1 td=130n
meas tran calibrating_fall when v(calibrating)=0.9 fall=1 td=130n
meas tran track_rise when v(track)=0.9 rise=1 td=130n
meas tran track_fall when v(track)=0.9 fall=1 td=130n
meas tran done_rise when v(done)=0.9 rise=1 td=130n
meas tran dout6_rise when v(dout6)=0.9 rise=1 td=130n
meas tran done_fall when v(done)=0.9 fall=1 td=130n

* Compare with the clock edge that should move each signal
* The edge is given in half periods after R0 of the first conversion, which
* the clock crosses at 260.5 ns. Each output may lag its edge by up to 1 ns.
let first_edge = 260.5e-9
let half_period = 31.25e-9
compose halves values 32 1 8 9 10 10 12 10 30 254 257 265 286 286 288
let failures = 0
let passes = 0
let index = 0
echo Lag of each output after its clock edge
foreach name hold_fall cal_rise toprst_fall cal_fall hold_rise dac9_rise dac9_fall dac6_fall toprst_rise calibrating_fall track_rise track_fall done_rise dout6_rise done_fall
  let expected = first_edge + halves[index] * half_period
  let lag_ps = ($name - expected) * 1e12
  echo $name lags by $&lag_ps ps
  if lag_ps < 0 | lag_ps > 1000
    let failures = failures + 1
  else
    let passes = passes + 1
  end
  let index = index + 1
end

echo "cosim: $&passes passed, $&failures failed"
quit
.endc

.end
