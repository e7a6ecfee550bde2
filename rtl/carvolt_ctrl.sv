// Carvolt SAR controller
`timescale 1ns / 1ps

module carvolt_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic [9:0] dac,
  output logic       toprst,
  output logic       hold,
  output logic       track,
  output logic       cal,
  output logic       latch_en,
  output logic [9:0] dout,
  output logic       done,
  output logic       calibrating
);

  localparam logic [9:0] PEDESTAL = 10'b00_0100_0000;
  localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

  // A calibration result further than this from the pedestal is refused, at most MAX_REFUSED times
  localparam logic [9:0] CAL_LOW = PEDESTAL - 10'd15;
  localparam logic [9:0] CAL_HIGH = PEDESTAL + 10'd15;
  localparam logic [2:0] MAX_REFUSED = 3'd4;

  logic [1:0]  release_sync;
  logic        reset_n;
  logic [3:0]  cycle;
  logic [1:0]  cal_count;
  logic [11:0] cal_sum;
  logic [2:0]  refused;

  logic [3:0]         next_cycle;
  logic [9:0]         raw;
  logic               accept;
  logic               last_cal;
  logic signed [12:0] offset;
  logic signed [12:0] corrected;
  logic [9:0]         saturated;

  // Synchronise the reset release
  // Reset takes effect at once, and ends on the second rising edge after RST_N rises, so a release
  // inside the recovery window of an edge cannot leave part of the controller in reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign reset_n = release_sync[1];

  // Decode the edge and the raw code
  assign next_cycle = cycle + 4'd1;
  assign raw = {dac[9:1], ~comp};
  assign accept = ((raw >= CAL_LOW) && (raw <= CAL_HIGH)) || (refused == MAX_REFUSED);
  assign last_cal = calibrating && accept && (cal_count == 2'd3);

  // Correct the raw code
  // The offset is round((S - 256) / 4) with halves rounded up, that is
  // floor((S - 254) / 4), and the arithmetic shift floors negative values too.
  assign offset = ($signed({1'b0, cal_sum}) - 13'sd254) >>> 2;
  assign corrected = $signed({3'b000, raw}) - offset;

  assign saturated = (corrected < 0)          ? 10'd0 :
                     (corrected > 13'sd1023) ? 10'd1023 :
                                               corrected[9:0];

  // Sequence on the rising edge
  // The counter rests at 15 in reset, so the first rising edge after release
  // is R0 of the first calibration conversion. HOLD stays low in reset, because a reset
  // during tracking turns the switch off only over several ns, and HOLD with the switch
  // on would short the pin to ground. CAL grounds BP at F0 of the first calibration.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle       <= 4'd15;
      toprst      <= 1'b1;
      hold        <= 1'b0;
      latch_en    <= 1'b0;
      dac         <= PEDESTAL;
      dout        <= 10'd0;
      done        <= 1'b0;
      calibrating <= 1'b1;
      cal_count   <= 2'd0;
      cal_sum     <= 12'd0;
      refused     <= 3'd0;
    end else begin
      cycle <= next_cycle;
      done  <= 1'b0;

      case (next_cycle)
        4'd0: hold <= 1'b0;

        4'd4: toprst <= 1'b0;

        4'd5: begin
          hold     <= 1'b1;
          latch_en <= 1'b1;
          dac      <= MSB_TRIAL;
        end

        4'd15: begin
          toprst   <= 1'b1;
          latch_en <= 1'b0;
          dac      <= (calibrating && !last_cal) ? PEDESTAL : 10'd0;
          if (calibrating && accept) begin
            cal_sum     <= cal_sum + {2'b00, raw};
            cal_count   <= cal_count + 2'd1;
            calibrating <= !last_cal;
          end else if (calibrating) begin
            refused <= refused + 3'd1;
          end else begin
            dout <= saturated;
            done <= 1'b1;
          end
        end

        default: ;
      endcase

      // Take the decision on bit k + 1 and try bit k
      for (int k = 0; k < 9; k++) begin
        if (next_cycle == 14 - k) begin
          dac[k + 1] <= ~comp;
          dac[k]     <= 1'b1;
        end
      end
    end
  end

  // Open the sampling window on the falling edge
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      track <= 1'b0;
      cal   <= 1'b0;
    end else if (cycle == 4'd0) begin
      track <= !calibrating;
      cal   <= calibrating;
    end else if (cycle == 4'd4) begin
      track <= 1'b0;
      cal   <= 1'b0;
    end
  end

endmodule
