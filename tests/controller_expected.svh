// Expected controller outputs

// Clamp a code to the converter's range
function automatic int clamp(input int code);
  if (code < 0) return 0;
  if (code > 1023) return 1023;
  return code;
endfunction

// Predict the raw codes, the correction and DOUT of a run from the bench's raw_of
// The correction is round((S - 256) / 4) with halves rounded up, as the controller takes it.
// The including testbench declares raw_of, the arrays of expected codes, outputs_t,
// CAL_CONVERSIONS and PEDESTAL.
task automatic predict;
  int sum, last_dout;
  sum = 0;
  for (int n = 0; n < conversions; n++) begin
    expected_raw[n] = raw_of(n);
    if (n < CAL_CONVERSIONS) sum += expected_raw[n];
  end
  correction = $rtoi($floor((sum - 256) / 4.0 + 0.5));
  last_dout = 0;
  for (int n = 0; n < conversions; n++) begin
    dout_before[n] = last_dout;
    expected_dout[n] = (n < CAL_CONVERSIONS) ? last_dout : clamp(expected_raw[n] - correction);
    last_dout = expected_dout[n];
  end
endtask

// Expected outputs at position p of conversion n
// Even p is the rising edge R(p/2), odd p the falling edge after it.
// p = -2 is R15 of the conversion before and p = 32 is R0 of the next.
function automatic outputs_t expected_at(input int n, input int p);
  outputs_t want;
  bit calibration, window;
  int k;
  calibration = (n < CAL_CONVERSIONS);
  window = (p >= 1 && p < 9);
  want.toprst = (p < 8) || (p >= 30);
  want.hold = (p < 0) || (p >= 10 && p < 32);
  want.track = window && !calibration;
  want.cal = window && calibration;
  want.latch_en = (p >= 10 && p < 30);
  if (p < 10) begin
    want.dac = calibration ? PEDESTAL : 10'd0;
  end else if (p < 30) begin
    k = p / 2;
    want.dac = (expected_raw[n] & ~((1 << (15 - k)) - 1)) | (1 << (14 - k));
  end else begin
    want.dac = (n + 1 < CAL_CONVERSIONS) ? PEDESTAL : 10'd0;
  end
  want.dout = (p < 30) ? dout_before[n] : expected_dout[n];
  want.done = !calibration && (p == 30 || p == 31);
  if (p < 0) want.done = (n > CAL_CONVERSIONS);
  want.calibrating = (p < 30) ? calibration : (n + 1 < CAL_CONVERSIONS);
  return want;
endfunction

function automatic string edge_name(input int p);
  if (p == -2) return "R15 of the conversion before";
  if (p == -1) return "F15 of the conversion before";
  if (p >= 32) return "R0 of the next conversion";
  return $sformatf("%s%0d", (p % 2) ? "F" : "R", p / 2);
endfunction
