// Model testbench, DC levels or a coherent sine
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 62.5;
  localparam real FIRST_R0 = 760.0;
  localparam real CONVERSION = 1000.0;
  localparam int  CALIBRATIONS = 4;
  localparam real PI = 3.14159265358979;

  real        vin = 0.0;
  real        vref;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  wire  [9:0] dout;
  wire        done, calibrating;

  carvolt_model dut (.vin, .vref, .clk, .rst_n, .dout, .done, .calibrating);

  // Clock from power-up, rising edges at 10 ns + k * 62.5 ns
  initial begin
    #10.0;
    forever begin
      clk = ~clk;
      #(PERIOD / 2.0);
    end
  end

  // Release reset at a falling edge two rising edges before the synchroniser lets go, so R0 of
  // conversion n lies at 760 ns + n * 1 us
  initial #604.25 rst_n = 1'b1;

  string codes_path, levels_path;
  int    codes_file;
  int    count = 0;
  int    wanted;
  real   levels [$];

  // Read the levels, one a line in V
  task automatic read_levels(input string path);
    int fd, status;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%f\n", value);
      if (status != 1) $fatal(1, "model_tb: %s holds a line that is not a level", path);
      levels.push_back(value);
    end
    $fclose(fd);
    if (levels.size() == 0) $fatal(1, "model_tb: %s holds no level", path);
  endtask

  // Hold each level from 400 ns before R0 of its conversion, while the switch is off
  task automatic apply_levels();
    foreach (levels[i]) begin
      #(FIRST_R0 + (CALIBRATIONS + i) * CONVERSION - 400.0 - $realtime);
      vin = levels[i];
    end
  endtask

  // Drive a coherent sine, cycles periods in count conversions
  // Sample n is taken at R4 of conversion 4 + n, which is where the phase is counted from.
  // The pin is only read while the switch tracks, once a nanosecond, so the sine is only
  // computed then, half a nanosecond ahead of each read.
  task automatic apply_sine(input real middle, input real amplitude, input int cycles, input int samples);
    real start, frequency;
    start = FIRST_R0 + CALIBRATIONS * CONVERSION + 4 * PERIOD;
    frequency = 1.0 * cycles / samples / CONVERSION;
    forever begin
      vin = middle + amplitude * $sin(2.0 * PI * frequency * ($realtime - start));
      if (dut.analog.track) begin
        #1.0;
      end else begin
        @(posedge dut.analog.track);
        #0.5;
      end
    end
  endtask

  initial begin
    real middle, amplitude;
    int cycles;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes=FILE");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "model_tb: no +vref=V");
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);

    if ($value$plusargs("levels=%s", levels_path)) begin
      read_levels(levels_path);
      wanted = levels.size();
      $display("model_tb: %0d DC levels from %s", wanted, levels_path);
      apply_levels();
    end else if ($value$plusargs("sine_samples=%d", wanted)) begin
      if (!$value$plusargs("sine_middle=%f", middle) ||
          !$value$plusargs("sine_amplitude=%f", amplitude) ||
          !$value$plusargs("sine_cycles=%d", cycles))
        $fatal(1, "model_tb: a sine needs +sine_middle, +sine_amplitude and +sine_cycles");
      $display("model_tb: sine %.3f V +- %.3f V, %0d cycles in %0d samples", middle, amplitude,
               cycles, wanted);
      apply_sine(middle, amplitude, cycles, wanted);
    end else begin
      $fatal(1, "model_tb: give +levels=FILE or +sine_samples=N");
    end
  end

  // Write each code in the middle of its DONE pulse
  always @(posedge done) begin
    #(PERIOD / 2.0);
    if (calibrating) $fatal(1, "model_tb: DONE while calibrating");
    $fdisplay(codes_file, "%0d", dout);
    count++;
    if (count == wanted) begin
      $fclose(codes_file);
      $display("model_tb: %0d codes in %s", count, codes_path);
      $finish;
    end
  end

endmodule
