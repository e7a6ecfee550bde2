// Controller wrapper for d_cosim
`timescale 1ns / 1ps

// The vectors count upwards because ivlng gives the first node of a d_cosim
// port list to the leftmost bit, so node n of each list is in[n] or out[n].
module carvolt_ctrl_cosim (
  input  wire [0:2]  in,
  output wire [0:26] out
);

  logic [9:0] dac;
  logic [9:0] dout;

  carvolt_ctrl controller (
    .clk         (in[0]),
    .rst_n       (in[1]),
    .comp        (in[2]),
    .dac         (dac),
    .toprst      (out[10]),
    .hold        (out[11]),
    .track       (out[12]),
    .cal         (out[13]),
    .latch_en    (out[14]),
    .dout        (dout),
    .done        (out[25]),
    .calibrating (out[26])
  );

  // Map the buses bit by bit
  for (genvar i = 0; i < 10; i++) begin : map
    assign out[i]      = dac[i];
    assign out[15 + i] = dout[i];
  end

endmodule
