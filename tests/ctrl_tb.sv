// Controller testbench
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 62.5;
  localparam int MAX_CONVERSIONS = 32;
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

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp = 1'b0;
  wire  [9:0] dac;
  wire  [9:0] dout;
  wire        toprst, hold, track, cal, latch_en, done, calibrating;
  outputs_t   outputs;

  carvolt_ctrl dut (
    .clk, .rst_n, .comp, .dac, .toprst, .hold, .track, .cal, .latch_en,
    .dout, .done, .calibrating
  );

  assign outputs = {dac, toprst, hold, track, cal, latch_en, dout, done,
                    calibrating};

  always #(PERIOD / 2) clk = ~clk;

  // Scenario, one entry per conversion after reset
  real conv_input  [0:MAX_CONVERSIONS - 1];
  real conv_offset [0:MAX_CONVERSIONS - 1];
  bit  calibration [0:MAX_CONVERSIONS - 1];
  int  conversions;

  // Expected codes, filled in before each run
  int expected_raw  [0:MAX_CONVERSIONS - 1];
  int expected_dout [0:MAX_CONVERSIONS - 1];
  int dout_before   [0:MAX_CONVERSIONS - 1];
  int correction;

  // Snapshots 5 ns after every clock edge, index 2k for Rk of conversion 0
  outputs_t snap      [0:32 * MAX_CONVERSIONS + 64];
  logic     comp_snap [0:32 * MAX_CONVERSIONS + 64];
  bit       running = 1'b0;
  int       half = -1;
  int       snapped = -1;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  // Record the outputs after each edge
  // Reset is released while the clock is low, so the first edge counted is R0.
  always @(clk) begin : record
    int index;
    if (running) begin
      half++;
      index = half;
      #5;
      if (running && index < $size(snap)) begin
        snap[index] = outputs;
        comp_snap[index] = comp;
        snapped = index;
      end
    end
  end

  // Comparator model
  // X - Y follows the DAC code minus the code that was on the DAC at the
  // sampling instant (the pedestal in calibration), minus the sampled input,
  // minus the offset c. The latch answers 2 ns after each falling edge that
  // it sees.
  real sampled_input = 0.0;
  real sampled_code = 0.0;
  int  sampling_faults = 0;

  always @(negedge toprst) begin : sample
    int n;
    if (running && half >= 0) begin
      n = half / 32;
      sampled_code = dac;
      if (track === 1'b1 && cal === 1'b0 && hold === 1'b0)
        sampled_input = conv_input[n];
      else if (cal === 1'b1 && track === 1'b0)
        sampled_input = 0.0;
      else
        sampling_faults++;
    end
  end

  always @(negedge clk) begin : latch
    int n;
    if (running && latch_en === 1'b1) begin
      #2;
      n = half / 32;
      comp = (dac > sampled_code + sampled_input + conv_offset[n]);
    end
  end

  // Monitors that run for the whole test
  int overlaps = 0;
  int window_clashes = 0;
  int late_toprst = 0;
  int unknown_events = 0;
  bit watch_unknowns = 1'b0;
  int done_pulses = 0;
  int done_in_calibration = 0;
  int done_width_faults = 0;
  realtime done_rise = 0;

  always @(hold, track)
    if (hold === 1'b1 && track === 1'b1) overlaps++;

  always @(track, cal)
    if (track === 1'b1 && cal === 1'b1) window_clashes++;

  always @(negedge track)
    if (watch_unknowns && toprst !== 1'b0) late_toprst++;

  always @(negedge cal)
    if (watch_unknowns && toprst !== 1'b0) late_toprst++;

  always @(outputs)
    if (watch_unknowns && $isunknown(outputs)) unknown_events++;

  always @(posedge done) begin
    done_pulses++;
    done_rise = $realtime;
    if (calibrating !== 1'b0) done_in_calibration++;
  end

  always @(negedge done)
    if (done_pulses > 0 && $realtime - done_rise != PERIOD)
      done_width_faults++;

  // Model of the conversion result
  function automatic int raw_of(input int n);
    real threshold;
    threshold = calibration[n] ? 64.0 + conv_offset[n] : conv_input[n] + conv_offset[n];
    if (threshold < 0.0) return 0;
    return clamp($rtoi($floor(threshold)));
  endfunction

  `include "controller_expected.svh"

  // Compare every edge of one conversion with the timing table
  task automatic check_timing(input int n, input bit each_signal);
    string names [0:8];
    string rows  [0:8];
    string first_miss [0:8];
    outputs_t got, want;
    logic [9:0] got_field [0:8];
    logic [9:0] want_field [0:8];
    int misses;
    string first;
    names = '{"dac", "toprst", "hold", "track", "cal", "latch_en", "dout",
              "done", "calibrating"};
    rows = '{"reset from R15 to R5, trials and decisions from R5 to R15",
             "set at R15, cleared at R4",
             "set at R5, cleared at R0 of the next conversion",
             "set at F0, cleared at F4 in a normal conversion",
             "set at F0, cleared at F4 in a calibration conversion",
             "set at R5, cleared at R15",
             "loaded at R15 after calibration, held otherwise",
             "set at R15 after calibration, cleared at R0",
             "high through the fourth calibration, falls at its R15"};
    for (int s = 0; s < 9; s++) first_miss[s] = "";
    misses = 0;
    first = "";
    for (int p = (n == 0) ? 0 : -2; p <= 32; p++) begin
      got = snap[32 * n + p];
      want = expected_at(n, p);
      got_field = '{got.dac, got.toprst, got.hold, got.track, got.cal,
                    got.latch_en, got.dout, got.done, got.calibrating};
      want_field = '{want.dac, want.toprst, want.hold, want.track, want.cal,
                     want.latch_en, want.dout, want.done, want.calibrating};
      for (int s = 0; s < 9; s++) begin
        if (got_field[s] !== want_field[s]) begin
          misses++;
          if (first_miss[s] == "")
            first_miss[s] = $sformatf("after %s got %0d, expected %0d",
                                      edge_name(p), got_field[s],
                                      want_field[s]);
          if (first == "")
            first = $sformatf("%s %s", names[s], first_miss[s]);
        end
      end
    end
    if (each_signal) begin
      for (int s = 0; s < 9; s++)
        check($sformatf("conversion %0d, %s: %s", n, names[s], rows[s]),
              first_miss[s] == "", first_miss[s]);
    end else begin
      check($sformatf("conversion %0d, every edge of the timing table", n),
            misses == 0, $sformatf("%0d mismatches, first %s", misses, first));
    end
  endtask

  // Assert reset and check the reset state
  // Reset is asserted at R8 + 10 ns, when the sampling window is closed, and released 10 ns
  // after a falling edge. The synchroniser holds the reset state over the next two rising
  // edges, and the third is R0.
  task automatic reset_and_start;
    outputs_t want;
    want = {PEDESTAL, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 10'd0, 1'b0, 1'b1};
    if (running) begin
      wait (snapped >= 0 && snapped % 32 == 16);
      #5;
    end
    running = 1'b0;
    rst_n = 1'b0;
    #1;
    check("reset state as soon as rst_n falls", outputs === want,
          $sformatf("got %b", outputs));
    watch_unknowns = 1'b1;
    repeat (3) @(posedge clk);
    #5;
    check("reset state held over three clock edges", outputs === want,
          $sformatf("got %b", outputs));
    @(negedge clk);
    #10;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #5;
    check("reset state held until the synchroniser releases", outputs === want,
          $sformatf("got %b", outputs));
    @(negedge clk);
    #1;
    half = -1;
    snapped = -1;
    running = 1'b1;
  endtask

  // Run one scenario and check each conversion as it completes
  task automatic run(input string title, input int verbose_first);
    int pulses_at_start;
    int normal;
    int raw_seen;
    outputs_t last_trial;
    outputs_t result;
    $display("-- %s", title);
    predict();
    reset_and_start();
    pulses_at_start = done_pulses;
    normal = 0;
    for (int n = 0; n < conversions; n++) begin
      wait (snapped >= 32 * n + 32);
      check_timing(n, verbose_first && (n == 0 || n == 3 || n == 4));
      last_trial = snap[32 * n + 29];
      raw_seen = {last_trial.dac[9:1], ~comp_snap[32 * n + 29]};
      result = snap[32 * n + 30];
      if (calibration[n]) begin
        check($sformatf("conversion %0d, calibration raw %0d (offset %0.2f)",
                        n, expected_raw[n], conv_offset[n]),
              raw_seen == expected_raw[n], $sformatf("raw %0d", raw_seen));
      end else begin
        normal++;
        check($sformatf("conversion %0d, input %0.2f offset %0.2f: raw %0d, dout %0d",
                        n, conv_input[n], conv_offset[n], expected_raw[n],
                        expected_dout[n]),
              raw_seen == expected_raw[n] && result.dout == expected_dout[n],
              $sformatf("raw %0d, dout %0d", raw_seen, result.dout));
      end
    end
    check($sformatf("%0d done pulses for %0d conversions after calibration",
                    normal, normal),
          done_pulses - pulses_at_start == normal,
          $sformatf("%0d pulses", done_pulses - pulses_at_start));
    check("scenario lists the calibration conversions the controller makes",
          scenario_faults == 0, $sformatf("%0d faults", scenario_faults));
    scenario_faults = 0;
  endtask

  task automatic calibrate_with(input real c0, input real c1, input real c2,
                                input real c3);
    conversions = 0;
    calibrate_again(c0);
    calibrate_again(c1);
    calibrate_again(c2);
    calibrate_again(c3);
  endtask

  // Add one more calibration conversion, for a run in which the controller refuses a result
  task automatic calibrate_again(input real c);
    conv_input[conversions] = 0.0;
    conv_offset[conversions] = c;
    calibration[conversions] = 1'b1;
    conversions++;
  endtask

  task automatic then_convert(input real vin, input real c);
    conv_input[conversions] = vin;
    conv_offset[conversions] = c;
    calibration[conversions] = 1'b0;
    conversions++;
  endtask

  // Stop a run that hangs
  initial begin
    #2ms;
    check("test finished in time", 1'b0, "timeout");
    $display("ctrl: %0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    #10;

    // Raw codes without offset
    calibrate_with(0.0, 0.0, 0.0, 0.0);
    then_convert(0.5, 0.0);
    then_convert(1.5, 0.0);
    then_convert(25.5, 0.0);
    then_convert(511.5, 0.0);
    then_convert(512.5, 0.0);
    then_convert(975.5, 0.0);
    then_convert(1023.5, 0.0);
    then_convert(1030.0, 0.0);
    then_convert(341.7, 0.0);
    then_convert(-2.0, 0.0);
    run("raw codes, no offset", 1);

    // Offset of +3 LSB, then saturation at 0 when the offset drifts away
    calibrate_with(3.0, 3.0, 3.0, 3.0);
    then_convert(25.5, 3.0);
    then_convert(975.5, 3.0);
    then_convert(511.5, 3.0);
    then_convert(1021.5, 3.0);
    then_convert(0.5, 0.0);
    then_convert(1.5, 0.0);
    run("offset +3 LSB", 0);

    // Offset of -3 LSB, then saturation at 1023
    calibrate_with(-3.0, -3.0, -3.0, -3.0);
    then_convert(25.5, -3.0);
    then_convert(975.5, -3.0);
    then_convert(511.5, -3.0);
    then_convert(1023.5, -3.0);
    then_convert(1022.5, 0.0);
    then_convert(2.5, -3.0);
    run("offset -3 LSB", 0);

    // Rounding of the offset estimate, halves up
    calibrate_with(2.0, 2.0, 1.0, 1.0);
    then_convert(300.5, 1.5);
    run("calibration sum 256 + 6, correction +2", 0);

    calibrate_with(-1.0, -2.0, -1.0, -2.0);
    then_convert(300.5, -1.5);
    run("calibration sum 256 - 6, correction -1", 0);

    calibrate_with(-2.0, -2.0, -2.0, -1.0);
    then_convert(300.5, -1.75);
    run("calibration sum 256 - 7, correction -2", 0);

    // One calibration result outside 64 +- 15, refused and converted again
    calibrate_with(0.0, 30.0, 2.0, -1.0);
    calibrate_again(1.0);
    then_convert(300.5, 0.5);
    run("one calibration result refused", 0);

    // Results at the edges of the accepted range
    calibrate_with(15.0, -15.0, 15.0, -15.0);
    then_convert(300.5, 0.0);
    run("calibration results at 64 + 15 and 64 - 15 kept", 0);

    calibrate_with(16.0, -16.0, 0.0, 0.0);
    calibrate_again(0.0);
    calibrate_again(0.0);
    then_convert(300.5, 0.0);
    run("calibration results at 64 + 16 and 64 - 16 refused", 0);

    // Large offset, refused four times and then kept
    calibrate_with(40.0, 40.0, 40.0, 40.0);
    for (int i = 0; i < 4; i++) calibrate_again(40.0);
    then_convert(10.5, 40.0);
    then_convert(983.5, 40.0);
    then_convert(0.5, 40.0);
    run("offset +40 LSB", 0);

    // Report the monitors
    $display("-- monitors over every run");
    check("hold and track never overlap", overlaps == 0,
          $sformatf("%0d overlaps", overlaps));
    check("track and cal never overlap", window_clashes == 0,
          $sformatf("%0d overlaps", window_clashes));
    check("toprst falls before track or cal falls", late_toprst == 0,
          $sformatf("%0d late", late_toprst));
    check("top plate sampled only with the window open and hold off",
          sampling_faults == 0, $sformatf("%0d faults", sampling_faults));
    check("no unknown output after reset", unknown_events == 0,
          $sformatf("%0d unknown events", unknown_events));
    check("done never high in calibration", done_in_calibration == 0,
          $sformatf("%0d pulses", done_in_calibration));
    check("every done pulse lasts one cycle", done_width_faults == 0,
          $sformatf("%0d pulses of another width", done_width_faults));

    $display("ctrl: %0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
