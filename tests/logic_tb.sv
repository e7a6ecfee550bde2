// Controller testbench around the model
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 62.5;
  localparam int MAX_CONVERSIONS = 24;

  // Calibration conversions of a run in which no result is refused
  localparam int CAL_CONVERSIONS = 4;
  localparam logic [9:0] PEDESTAL = 10'b00_0100_0000;

  typedef struct packed {
    logic [9:0] dac;
    logic       toprst;
    logic       hold;
    logic       track;
    logic       cal;
    logic       latch_en;
    logic [9:0] dout;
    logic       done;
    logic       calibrating;
  } outputs_t;

  localparam outputs_t RESET_STATE = {PEDESTAL, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 10'd0, 1'b0, 1'b1};

  real        vin = 0.0;
  real        vref = 1.2;
  logic       clk = 1'b0;
  logic       rst_n;
  wire  [9:0] dout;
  wire        done, calibrating;
  outputs_t   outputs;

  carvolt_model dut (.vin, .vref, .clk, .rst_n, .dout, .done, .calibrating);

  assign outputs = {dut.dac, dut.toprst, dut.hold, dut.track, dut.cal, dut.latch_en, dout, done,
                    calibrating};

  // Clock, rising as soon as it is enabled
  bit clock_enable = 1'b0;

  always begin
    wait (clock_enable);
    clk = 1'b1;
    #(PERIOD / 2.0);
    clk = 1'b0;
    #(PERIOD / 2.0);
  end

  // Scenario, one entry per conversion after reset
  // The shift is the code shift that the planted comparator offset causes, in LSB.
  real level [0:MAX_CONVERSIONS - 1];
  real shift [0:MAX_CONVERSIONS - 1];
  bit  calibration [0:MAX_CONVERSIONS - 1];
  int  conversions;

  // Expected and observed codes
  real sampled_error [0:MAX_CONVERSIONS - 1];
  int  expected_raw  [0:MAX_CONVERSIONS - 1];
  int  expected_dout [0:MAX_CONVERSIONS - 1];
  int  dout_before   [0:MAX_CONVERSIONS - 1];
  int  raw_seen      [0:MAX_CONVERSIONS - 1];
  int  dout_seen     [0:MAX_CONVERSIONS - 1];
  int  true_code     [0:MAX_CONVERSIONS - 1];
  int  correction;

  // LSB at X and at the pin, from the loaded parameters
  real lsb_x;
  real lsb_pin;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int instants = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  // Count unknown outputs, the comparator's included
  task automatic sample_unknowns(input string where);
    string names [0:9];
    logic [9:0] values [0:9];
    int unknown;
    names = '{"dac", "toprst", "hold", "track", "cal", "latch_en", "dout", "done", "calibrating",
              "comp"};
    values = '{dut.dac, dut.toprst, dut.hold, dut.track, dut.cal, dut.latch_en, dout, done,
               calibrating, dut.comp};
    instants++;
    unknown = 0;
    for (int s = 0; s < 10; s++) begin
      if ($isunknown(values[s])) begin
        unknown++;
        $display("UNKNOWN  %s is %b %s", names[s], values[s], where);
      end
    end
    unknown_outputs += unknown;
  endtask

  // Position in the run
  // rises counts rising edges from R0 of the first conversion, so R0 of conversion n is rise 16 n.
  bit running = 1'b0;
  bit in_reset = 1'b0;
  bit sweeping = 1'b0;
  int rises = -1;
  int half = -1;
  int snapped = -1;
  realtime last_rise = 0;
  realtime last_fall = 0;

  // Plant the offset and set the level at R0 + 5 ns
  // The switch is off then, and the first decision of the conversion comes at F5.
  task automatic apply(input int n);
    if (n < 0 || n >= conversions) return;
    dut.analog.comparator_offset = -shift[n] * lsb_x;
    vin = calibration[n] ? 0.0 : level[n] * lsb_pin;
  endtask

  always @(posedge clk) begin : count_and_drive
    int n;
    last_rise = $realtime;
    if (running) begin
      rises++;
      if (cycle_now() == 0) begin
        n = conversion_now();
        #5;
        if (running) apply(n);
      end
    end
  end

  always @(negedge clk) last_fall = $realtime;

  function automatic int conversion_now();
    return (rises < 0) ? -1 : rises / 16;
  endfunction

  function automatic int cycle_now();
    return (rises < 0) ? -1 : rises % 16;
  endfunction

  // Snapshots 5 ns after every clock edge, index 2k for Rk of conversion 0
  outputs_t snap      [0:32 * MAX_CONVERSIONS + 64];
  logic     comp_snap [0:32 * MAX_CONVERSIONS + 64];

  always @(clk) begin : record
    int index;
    if (running || in_reset || sweeping) begin
      if (running) half++;
      index = half;
      #5;
      if (running && index >= 0 && index < $size(snap)) begin
        snap[index] = outputs;
        comp_snap[index] = dut.comp;
        snapped = index;
      end
      if (running || in_reset || sweeping)
        sample_unknowns($sformatf("%0s + 5 ns at %0t", clk ? "rising edge" : "falling edge",
                                  $realtime));
    end
  end

  // Record the kT/C error that the model draws at each sampling instant
  always @(negedge dut.toprst) begin : sample
    int n;
    if (running) begin
      n = conversion_now();
      #1;
      if (n >= 0 && n < MAX_CONVERSIONS) sampled_error[n] = dut.analog.sampled_error;
    end
  end

  // Monitors over the whole test
  int overlaps = 0;
  int window_clashes = 0;
  int track_faults = 0;
  int cal_faults = 0;
  int done_faults = 0;
  int done_width_faults = 0;
  int calibrating_faults = 0;
  int done_count [0:MAX_CONVERSIONS - 1];
  int track_count [0:MAX_CONVERSIONS - 1];
  int cal_count [0:MAX_CONVERSIONS - 1];
  bit overlapping = 1'b0;
  bit clashing = 1'b0;
  realtime overlap_start = 0;
  realtime clash_start = 0;
  realtime done_rise = 0;

  // Count every instant at which HOLD and TRACK are both high, reset included
  always @(dut.hold, dut.track) begin
    if (dut.hold === 1'b1 && dut.track === 1'b1) begin
      if (!overlapping) overlap_start = $realtime;
      overlapping = 1'b1;
    end else if (overlapping) begin
      overlapping = 1'b0;
      overlaps++;
      $display("MONITOR  hold and track both high from %0t to %0t", overlap_start, $realtime);
    end
  end

  always @(dut.track, dut.cal) begin
    if (dut.track === 1'b1 && dut.cal === 1'b1) begin
      if (!clashing) clash_start = $realtime;
      clashing = 1'b1;
    end else if (clashing) begin
      clashing = 1'b0;
      window_clashes++;
      $display("MONITOR  track and cal both high from %0t to %0t", clash_start, $realtime);
    end
  end

  // Open the window only at F0 and close it at F4 or in reset
  function automatic bit window_fault(input string name, input bit rising, input bit in_calibration);
    int n, k;
    n = conversion_now();
    k = cycle_now();
    if (sweeping) return 1'b0;
    if (rst_n !== 1'b1) begin
      if (!rising) return 1'b0;
    end else if (rising) begin
      if (last_fall == $realtime && k == 0 && calibrates(n) == in_calibration) return 1'b0;
    end else if (last_fall == $realtime && k == 4) begin
      return 1'b0;
    end
    $display("MONITOR  %s %s at %0t, conversion %0d cycle %0d", name, rising ? "rose" : "fell",
             $realtime, n, k);
    return 1'b1;
  endfunction

  always @(posedge dut.track) begin
    track_faults += window_fault("track", 1'b1, 1'b0);
    if (conversion_now() >= 0 && conversion_now() < MAX_CONVERSIONS)
      track_count[conversion_now()]++;
  end

  always @(negedge dut.track) track_faults += window_fault("track", 1'b0, 1'b0);

  always @(posedge dut.cal) begin
    cal_faults += window_fault("cal", 1'b1, 1'b1);
    if (conversion_now() >= 0 && conversion_now() < MAX_CONVERSIONS)
      cal_count[conversion_now()]++;
  end

  always @(negedge dut.cal) cal_faults += window_fault("cal", 1'b0, 1'b1);

  // Raise DONE only at R15 of a normal conversion, for one cycle
  always @(posedge done) begin : done_rises
    int n;
    n = conversion_now();
    done_rise = $realtime;
    if (sweeping) begin
      if (calibrating !== 1'b0) done_faults++;
    end else if (calibrating !== 1'b0 || last_rise != $realtime || cycle_now() != 15 ||
        calibrates(n)) begin
      done_faults++;
      $display("MONITOR  done rose at %0t, conversion %0d cycle %0d, calibrating %b", $realtime, n,
               cycle_now(), calibrating);
    end
    if (n >= 0 && n < MAX_CONVERSIONS) done_count[n]++;
  end

  always @(negedge done) begin
    if (rst_n && $realtime - done_rise != PERIOD) begin
      done_width_faults++;
      $display("MONITOR  done high for %0t", $realtime - done_rise);
    end
  end

  // Drop CALIBRATING only at R15 of the last calibration and raise it only in reset
  always @(calibrating) begin
    if (sweeping) begin
      if (calibrating === 1'b1 && rst_n !== 1'b0) calibrating_faults++;
    end else if (calibrating === 1'b0 &&
        (!rst_n || last_rise != $realtime || !calibrates(conversion_now()) ||
         calibrates(conversion_now() + 1) || cycle_now() != 15)) begin
      calibrating_faults++;
      $display("MONITOR  calibrating fell at %0t, conversion %0d cycle %0d", $realtime,
               conversion_now(), cycle_now());
    end else if (calibrating === 1'b1 && rst_n !== 1'b0) begin
      calibrating_faults++;
      $display("MONITOR  calibrating rose out of reset at %0t", $realtime);
    end
  end

  // Expected codes
  // The comparator keeps a trial while X + offset stays at or below Y, so the raw code is the
  // floor of the input in LSB plus the shift, less the sampled kT/C error.
  function automatic int raw_of(input int n);
    real threshold;
    threshold = (calibration[n] ? 64.0 : level[n]) + shift[n] - sampled_error[n] / lsb_x;
    if (threshold < 0.0) return 0;
    return clamp($rtoi($floor(threshold)));
  endfunction

  `include "controller_expected.svh"

  // Compare every edge of one conversion with the timing table
  task automatic check_timing(input int n);
    string names [0:8];
    outputs_t got, want;
    logic [9:0] got_field [0:8];
    logic [9:0] want_field [0:8];
    int misses;
    string first;
    names = '{"dac", "toprst", "hold", "track", "cal", "latch_en", "dout", "done", "calibrating"};
    misses = 0;
    first = "";
    for (int p = (n == 0) ? 0 : -2; p <= 32; p++) begin
      got = snap[32 * n + p];
      want = expected_at(n, p);
      got_field = '{got.dac, got.toprst, got.hold, got.track, got.cal, got.latch_en, got.dout,
                    got.done, got.calibrating};
      want_field = '{want.dac, want.toprst, want.hold, want.track, want.cal, want.latch_en,
                     want.dout, want.done, want.calibrating};
      for (int s = 0; s < 9; s++) begin
        if (got_field[s] !== want_field[s]) begin
          misses++;
          if (first == "")
            first = $sformatf("%s after %s got %0d, expected %0d", names[s], edge_name(p),
                              got_field[s], want_field[s]);
        end
      end
    end
    check($sformatf("conversion %0d, every edge of the timing table", n), misses == 0,
          $sformatf("%0d mismatches, first %s", misses, first));
  endtask

  // Assert reset, hold it, and release it 10 ns after a falling edge
  // The synchroniser holds the reset state over the next two rising edges, and the third is R0.
  // With a stopped clock the clock starts half a period after release.
  task automatic reset_and_release(input bit stop_clock);
    running = 1'b0;
    in_reset = 1'b1;
    rst_n = 1'b0;
    #1;
    check($sformatf("reset state 1 ns after rst_n falls at %0t", $realtime - 1),
          outputs === RESET_STATE, $sformatf("got %b", outputs));
    sample_unknowns("1 ns after reset is asserted");

    if (stop_clock) begin
      wait (!clk);
      clock_enable = 1'b0;
      #(2.0 * PERIOD + 100.0);
      check("reset state with the clock stopped", outputs === RESET_STATE,
            $sformatf("got %b", outputs));
      sample_unknowns("in reset with the clock stopped");
    end else begin
      repeat (3) @(posedge clk);
      #5;
      check("reset state held over three clock edges", outputs === RESET_STATE,
            $sformatf("got %b", outputs));
      @(negedge clk);
      #10;
    end

    for (int n = 0; n < MAX_CONVERSIONS; n++) begin
      done_count[n] = 0;
      track_count[n] = 0;
      cal_count[n] = 0;
      sampled_error[n] = 0.0;
    end
    rises = -1;
    half = -1;
    snapped = -1;
    apply(0);
    rst_n = 1'b1;
    #1;
    sample_unknowns("1 ns after reset is released");
    if (stop_clock) begin
      #(PERIOD / 2.0 - 1.0);
      clock_enable = 1'b1;
    end
    repeat (2) @(posedge clk);
    #5;
    check($sformatf("reset state held until the synchroniser releases, at %0t", $realtime - 5),
          outputs === RESET_STATE, $sformatf("got %b", outputs));
    @(negedge clk);
    #1;
    in_reset = 1'b0;
    running = 1'b1;
  endtask

  // Run one scenario and check each conversion as it completes
  // With abort_at >= 0 the run stops in that conversion abort_ns after its R0, and the reset
  // that starts the next run falls there.
  task automatic run(input string title, input bit stop_clock, input bit compare_true,
                     input int abort_at, input real abort_ns);
    int last;
    realtime start;
    outputs_t last_trial, result;
    $display("-- %s", title);
    reset_and_release(stop_clock);
    last = (abort_at >= 0) ? abort_at : conversions;

    for (int n = 0; n < last; n++) begin
      wait (snapped >= 32 * n + 32);
      predict();
      check_timing(n);
      last_trial = snap[32 * n + 29];
      raw_seen[n] = {last_trial.dac[9:1], ~comp_snap[32 * n + 29]};
      result = snap[32 * n + 30];
      dout_seen[n] = result.dout;
      if (calibration[n]) begin
        check($sformatf("conversion %0d, calibration raw %0d (shift %+.2f)", n, expected_raw[n],
                        shift[n]),
              raw_seen[n] == expected_raw[n], $sformatf("raw %0d", raw_seen[n]));
      end else begin
        check($sformatf("conversion %0d, %.1f LSB shift %+.2f: raw %0d, dout %0d", n, level[n],
                        shift[n], expected_raw[n], expected_dout[n]),
              raw_seen[n] == expected_raw[n] && dout_seen[n] == expected_dout[n],
              $sformatf("raw %0d, dout %0d", raw_seen[n], dout_seen[n]));
        if (compare_true && true_code[n] >= 0)
          check($sformatf("conversion %0d, dout equals the code %0d without offset", n,
                          true_code[n]),
                dout_seen[n] == true_code[n], $sformatf("dout %0d", dout_seen[n]));
      end
      check($sformatf("conversion %0d, %0d done, %0d track and %0d cal pulses", n,
                      !calibration[n], !calibration[n], calibration[n]),
            done_count[n] == !calibration[n] && track_count[n] == !calibration[n]
            && cal_count[n] == calibration[n],
            $sformatf("%0d done, %0d track, %0d cal", done_count[n], track_count[n],
                      cal_count[n]));
    end

    if (abort_at >= 0) begin
      wait (conversion_now() == abort_at && cycle_now() == 0);
      start = last_rise;
      #(abort_ns - ($realtime - start));
      $display("-- reset in conversion %0d, %.2f ns after its R0", abort_at, $realtime - start);
    end
    check($sformatf("%s: the scenario lists the calibration conversions the controller makes",
                    title), scenario_faults == 0, $sformatf("%0d faults", scenario_faults));
    scenario_faults = 0;
    $display("-- %s: %0d passed, %0d failed so far", title, passed, failed);
  endtask

  task automatic calibrate_with(input real c0, input real c1, input real c2, input real c3);
    for (int n = 0; n < MAX_CONVERSIONS; n++) begin
      level[n] = 0.0;
      true_code[n] = -1;
    end
    conversions = 0;
    calibrate_again(c0);
    calibrate_again(c1);
    calibrate_again(c2);
    calibrate_again(c3);
  endtask

  // Add one more calibration conversion, for a run in which the controller refuses a result
  task automatic calibrate_again(input real code_shift);
    level[conversions] = 0.0;
    shift[conversions] = code_shift;
    calibration[conversions] = 1'b1;
    conversions++;
  endtask

  task automatic then_convert(input real lsb, input real code_shift);
    level[conversions] = lsb;
    shift[conversions] = code_shift;
    calibration[conversions] = 1'b0;
    conversions++;
  endtask

  // Levels at the middle of their codes
  real levels [0:7] = '{0.5, 25.5, 300.5, 511.5, 512.5, 768.5, 975.5, 1022.5};
  int  reference [0:7];

  // Convert every level with the same shift
  // The offset is planted a quarter LSB past the shift, so no decision, calibration included,
  // falls on a threshold. A level whose raw code would leave the range keeps no true code.
  task automatic levels_with(input real code_shift);
    calibrate_with(code_shift, code_shift, code_shift, code_shift);
    foreach (levels[i]) begin
      then_convert(levels[i], code_shift);
      if (in_range(levels[i], code_shift)) true_code[CAL_CONVERSIONS + i] = reference[i];
    end
  endtask

  function automatic bit in_range(input real lsb, input real code_shift);
    return lsb + code_shift >= 0.0 && lsb + code_shift < 1024.0;
  endfunction

  // Release reset at one phase of the clock period and check the calibration that follows
  // The phase counts from a rising edge. A release that the first synchroniser stage misses
  // waits one more edge, which only a release on the edge itself may cause. The run plants a
  // shift of +3 LSB, so four kept calibration results of 67 give DOUT 300 for 300.5 LSB.
  task automatic release_at(input real phase);
    realtime edge_time, release_time, first_r0, calibrated;
    int late;
    sweeping = 1'b1;
    rst_n = 1'b0;
    dut.analog.comparator_offset = -3.25 * lsb_x;
    vin = 0.0;
    #1;
    check($sformatf("reset state 1 ns after rst_n falls at %0t", $realtime - 1),
          outputs === RESET_STATE, $sformatf("got %b", outputs));
    repeat (3) @(posedge clk);
    edge_time = $realtime;
    #(phase);
    rst_n = 1'b1;
    release_time = $realtime;
    first_r0 = edge_time + ((phase > 0.0) ? 3.0 : 2.0) * PERIOD;

    // Find R0 from the first sampling window, which CAL opens at F0
    @(posedge dut.cal);
    late = $rtoi(($realtime - PERIOD / 2.0 - first_r0) / PERIOD + 0.5);
    check($sformatf("release %.3f ns after a rising edge: R0 on the third edge after release%0s",
                    phase, (phase == 0.0) ? ", or the fourth" : ""),
          $realtime - PERIOD / 2.0 - (first_r0 + late * PERIOD) == 0.0 &&
          (late == 0 || (late == 1 && phase == 0.0)),
          $sformatf("first F0 at %0t, release at %0t", $realtime, release_time));
    first_r0 = first_r0 + late * PERIOD;

    // Four kept calibrations, then one conversion at 300.5 LSB
    @(negedge calibrating);
    calibrated = $realtime;
    check($sformatf("release %.3f ns after a rising edge: four calibration conversions", phase),
          calibrated == first_r0 + 3.0 * 16.0 * PERIOD + 15.0 * PERIOD,
          $sformatf("calibrating fell at %0t", calibrated));
    #(first_r0 + 4.0 * 16.0 * PERIOD + 5.0 - $realtime);
    vin = 300.5 * lsb_pin;
    @(posedge done);
    #1;
    check($sformatf("release %.3f ns after a rising edge: offset +3 removed, DOUT 300", phase),
          dout === 10'd300, $sformatf("dout %0d", dout));
    sweeping = 1'b0;
  endtask

  // Start the clock at power-up, or with +clock_from_release only at reset release
  bit clock_from_release;

  initial begin
    clock_from_release = $test$plusargs("clock_from_release");
    if (!clock_from_release) #10 clock_enable = 1'b1;
  end

  // Stop a run that hangs
  initial begin
    #2ms;
    $fatal(1, "logic_tb: timed out at %0t", $realtime);
  end

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Assert reset 1 ns after power-up, because a low level that is there at time 0 is no
    // falling edge for the controller's asynchronous reset.
    #1;
    lsb_x = dut.analog.c_bit[0] / dut.analog.c_total() * vref;
    lsb_pin = vref * dut.analog.c_bit[0] / dut.analog.c_sample;
    $display("logic_tb: one LSB is %.4f mV at X and %.4f mV at the pin", lsb_x * 1e3,
             lsb_pin * 1e3);
    foreach (reference[i]) reference[i] = -1;

    // Reference codes without offset
    calibrate_with(0.25, 0.25, 0.25, 0.25);
    foreach (levels[i]) then_convert(levels[i], 0.0);
    if (clock_from_release)
      run("codes without offset, clock from reset release", 1'b1, 1'b0, -1, 0.0);
    else
      run("codes without offset, clock from power-up", 1'b0, 1'b0, -1, 0.0);
    foreach (levels[i]) begin
      reference[i] = raw_seen[CAL_CONVERSIONS + i];
      check($sformatf("%.1f LSB without offset gives code %0d", levels[i],
                      $rtoi($floor(levels[i]))),
            reference[i] == $rtoi($floor(levels[i])), $sformatf("code %0d", reference[i]));
    end

    // Shift of +3 LSB, then saturation at 0 when the offset drifts to -3 LSB
    levels_with(3.25);
    then_convert(0.0, 3.25);
    then_convert(0.0, -2.75);
    then_convert(2.5, -2.75);
    run("calibration with a +3 LSB shift", 1'b0, 1'b1, -1, 0.0);
    for (int i = 0; i < 4; i++)
      check($sformatf("calibration %0d raw code 67", i), raw_seen[i] == 67,
            $sformatf("raw %0d", raw_seen[i]));
    foreach (levels[i])
      if (in_range(levels[i], 3.25))
        check($sformatf("%.1f LSB raw code shifted by +3", levels[i]),
              raw_seen[CAL_CONVERSIONS + i] == reference[i] + 3,
              $sformatf("raw %0d", raw_seen[CAL_CONVERSIONS + i]));
    check("0 V saturates at 0 after a drift to -3 LSB", dout_seen[CAL_CONVERSIONS + 9] == 0,
          $sformatf("dout %0d", dout_seen[CAL_CONVERSIONS + 9]));

    // Shift of -3 LSB, then saturation at 1023 above full scale
    levels_with(-2.75);
    then_convert(1023.5, -2.75);
    then_convert(1026.5, -2.75);
    then_convert(1040.5, -2.75);
    run("calibration with a -3 LSB shift", 1'b0, 1'b1, -1, 0.0);
    for (int i = 0; i < 4; i++)
      check($sformatf("calibration %0d raw code 61", i), raw_seen[i] == 61,
            $sformatf("raw %0d", raw_seen[i]));
    foreach (levels[i])
      if (in_range(levels[i], -2.75))
        check($sformatf("%.1f LSB raw code shifted by -3", levels[i]),
              raw_seen[CAL_CONVERSIONS + i] == reference[i] - 3,
              $sformatf("raw %0d", raw_seen[CAL_CONVERSIONS + i]));
    check("1026.5 LSB with a -3 LSB shift saturates at 1023",
          raw_seen[CAL_CONVERSIONS + 9] == 1023 && dout_seen[CAL_CONVERSIONS + 9] == 1023,
          $sformatf("raw %0d, dout %0d", raw_seen[CAL_CONVERSIONS + 9],
                    dout_seen[CAL_CONVERSIONS + 9]));

    // Rounding of the offset estimate, halves up
    calibrate_with(2.25, 2.25, 1.25, 1.25);
    then_convert(300.5, 1.75);
    run("calibration sum 256 + 6, correction +2", 1'b0, 1'b0, -1, 0.0);
    check("correction +2 for a sum of 262", dout_seen[CAL_CONVERSIONS] == 300,
          $sformatf("dout %0d", dout_seen[CAL_CONVERSIONS]));

    calibrate_with(-0.75, -1.75, -0.75, -1.75);
    then_convert(300.5, -1.25);
    run("calibration sum 256 - 6, correction -1", 1'b0, 1'b0, -1, 0.0);
    check("correction -1 for a sum of 250", dout_seen[CAL_CONVERSIONS] == 300,
          $sformatf("dout %0d", dout_seen[CAL_CONVERSIONS]));

    calibrate_with(-1.75, -1.75, -1.75, -0.75);
    then_convert(300.5, -1.75);
    run("calibration sum 256 - 7, correction -2", 1'b0, 1'b0, -1, 0.0);
    check("correction -2 for a sum of 249", dout_seen[CAL_CONVERSIONS] == 300,
          $sformatf("dout %0d", dout_seen[CAL_CONVERSIONS]));

    // Reset in the search of a normal conversion
    levels_with(5.25);
    run("reset in the search of conversion 6", 1'b0, 1'b1, 6, 8.0 * PERIOD + 10.0);

    // Reset in the sampling window of a calibration conversion
    // The next run calibrates with another shift, so a sum kept over reset would show.
    levels_with(-4.75);
    run("fresh calibration after a reset in the search", 1'b0, 1'b1, 2, 2.5 * PERIOD + 10.0);

    // Fresh calibration, clock only from reset release
    levels_with(1.25);
    run("fresh calibration after a reset in the window, clock from release", 1'b1, 1'b1, -1,
        0.0);

    // Reset in a normal conversion's window, then one more calibration
    levels_with(-1.75);
    run("calibration with a -2 LSB shift", 1'b0, 1'b1, 5, 2.5 * PERIOD + 10.0);
    calibrate_with(0.25, 0.25, 0.25, 0.25);
    then_convert(511.5, 0.0);
    run("fresh calibration after a reset in the track window", 1'b0, 1'b0, -1, 0.0);

    // A calibration result outside 64 +- 15 is refused and converted again
    calibrate_with(0.25, 30.25, 2.25, -0.75);
    calibrate_again(1.25);
    then_convert(300.5, 0.75);
    run("one calibration result refused", 1'b0, 1'b0, -1, 0.0);
    check("the refused result leaves the correction at +1", dout_seen[5] == 300,
          $sformatf("dout %0d", dout_seen[5]));

    // A shift beyond the accepted range is refused four times and then kept
    calibrate_with(20.25, 20.25, 20.25, 20.25);
    for (int i = 0; i < 4; i++) calibrate_again(20.25);
    then_convert(300.5, 20.25);
    run("shift of +20 LSB, refused four times and kept", 1'b0, 1'b0, -1, 0.0);
    check("a +20 LSB shift is still corrected after four refusals", dout_seen[8] == 300,
          $sformatf("dout %0d", dout_seen[8]));

    // Release reset at every phase of the clock period, the edge itself and 1 ps around it
    $display("-- reset release at every phase of the clock period");
    release_at(0.0);
    release_at(0.001);
    for (int step = 1; step < 25; step++) release_at(2.5 * step);
    release_at(PERIOD - 0.001);

    // Report the monitors
    $display("-- monitors over every run");
    check("hold and track never overlap", overlaps == 0, $sformatf("%0d overlaps", overlaps));
    check("track and cal never overlap", window_clashes == 0,
          $sformatf("%0d overlaps", window_clashes));
    check("track only from F0 to F4 of a normal conversion", track_faults == 0,
          $sformatf("%0d faults", track_faults));
    check("cal only from F0 to F4 of a calibration conversion", cal_faults == 0,
          $sformatf("%0d faults", cal_faults));
    check("done only at R15 of a normal conversion, never while calibrating", done_faults == 0,
          $sformatf("%0d faults", done_faults));
    check("every done pulse lasts one cycle", done_width_faults == 0,
          $sformatf("%0d pulses of another width", done_width_faults));
    check("calibrating falls only at R15 of the fourth calibration", calibrating_faults == 0,
          $sformatf("%0d faults", calibrating_faults));

    $display("logic_tb: %0d checks passed, %0d failed", passed, failed);
    $display("logic_tb: %0d instants sampled for unknown outputs", instants);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
