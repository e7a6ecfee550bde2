// Controller edges for the stress bench
`timescale 1ns / 1ps

module stimulus_tb;

  localparam real PERIOD = 62.5;
  localparam int CONVERSIONS = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp;
  wire  [9:0] dac;
  wire  [9:0] dout;
  wire        toprst, hold, track, cal, latch_en, done, calibrating;

  carvolt_ctrl dut (
    .clk, .rst_n, .comp, .dac, .toprst, .hold, .track, .cal, .latch_en,
    .dout, .done, .calibrating
  );

  // Codes the comparator answers for, one for each conversion after reset
  int codes [0:CONVERSIONS - 1];
  int count = 0;
  int edges = -1;
  int target;

  // Reject a trial above the code, as a comparator without offset would
  assign target = codes[edges < 0 ? 0 : edges / 16];
  assign comp = (dac > target);

  // Rising edges at 10 ns + k * 62.5 ns, as in the stress bench
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  always @(posedge clk) begin
    if (rst_n) begin
      edges++;
    end
  end

  // Print every change of a control line as time in ps, line and value
  logic [15:0] last;
  wire  [15:0] lines = {toprst, hold, track, cal, latch_en, 1'b0, dac};
  string names [16] = '{"d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "d8", "d9",
                        "", "latch", "cal", "track", "hold", "toprst"};

  always @(lines) begin
    for (int i = 0; i < 16; i++) begin
      if (names[i] != "" && rst_n && lines[i] !== last[i]) begin
        $display("%0.0f %s %0d", $realtime * 1000.0, names[i], lines[i]);
      end
    end
    last = lines;
  end

  // Release reset between edges, so that the third rising edge after it is R0 of the first conversion
  initial begin
    string name;
    int code;
    for (int i = 0; i < CONVERSIONS; i++) begin
      name = $sformatf("code%0d=%%d", i);
      if ($value$plusargs(name, code)) begin
        codes[i] = code;
        count = i + 1;
      end
    end
    if (count == 0) begin
      $display("stimulus_tb: no codes given");
      $finish;
    end
    #615;
    last = lines;
    edges = -3;
    rst_n = 1'b1;
    $display("start %0d", 760000);
    #(count * 1000 + 100);
    $finish;
  end

endmodule
