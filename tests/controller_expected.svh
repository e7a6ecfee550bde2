// Expected controller outputs

// Clamp a code to the converter's range
function automatic int clamp(input int code);
  if (code < 0) return 0;
  if (code > 1023) return 1023;
  return code;
endfunction

// Tell whether the controller keeps a calibration result, given how many it refused before
function automatic bit kept(input int raw, input int refused_before);
  return (raw >= 64 - 15 && raw <= 64 + 15) || refused_before >= 4;
endfunction

// Predict the raw codes, the correction and DOUT of a run from the bench's raw_of
// The correction is round((S - 256) / 4) with halves rounded up, as the controller takes it, over the
// four calibration results that it keeps. The scenario must list exactly the calibration conversions
// that the controller makes, refused ones included, or scenario_faults counts it.
// The including testbench declares raw_of, calibration, the arrays of expected codes and outputs_t.
int scenario_faults = 0;

task automatic predict;
  int sum, accepted, refused, last_dout;
  sum = 0;
  accepted = 0;
  refused = 0;
  for (int n = 0; n < conversions; n++) begin
    expected_raw[n] = raw_of(n);
    if (calibration[n]) begin
      if (accepted == 4) scenario_faults++;
      if (kept(expected_raw[n], refused)) begin
        sum += expected_raw[n];
        accepted++;
      end else begin
        refused++;
      end
    end else if (accepted < 4) begin
      scenario_faults++;
    end
  end
  correction = $rtoi($floor((sum - 256) / 4.0 + 0.5));
  last_dout = 0;
  for (int n = 0; n < conversions; n++) begin
    dout_before[n] = last_dout;
    expected_dout[n] = calibration[n] ? last_dout : clamp(expected_raw[n] - correction);
    last_dout = expected_dout[n];
  end
endtask

// Tell whether conversion n calibrates, past the end of the scenario included
function automatic bit calibrates(input int n);
  return n >= 0 && n < conversions && calibration[n];
endfunction

// Expected outputs at position p of conversion n
// Even p is the rising edge R(p/2), odd p the falling edge after it.
// p = -2 is R15 of the conversion before and p = 32 is R0 of the next.
function automatic outputs_t expected_at(input int n, input int p);
  outputs_t want;
  bit window;
  int k;
  window = (p >= 1 && p < 9);
  want.toprst = (p < 8) || (p >= 30);
  want.hold = (p < 0) || (p >= 10 && p < 32);
  want.track = window && !calibrates(n);
  want.cal = window && calibrates(n);
  want.latch_en = (p >= 10 && p < 30);
  if (p < 10) begin
    want.dac = calibrates(n) ? PEDESTAL : 10'd0;
  end else if (p < 30) begin
    k = p / 2;
    want.dac = (expected_raw[n] & ~((1 << (15 - k)) - 1)) | (1 << (14 - k));
  end else begin
    want.dac = calibrates(n + 1) ? PEDESTAL : 10'd0;
  end
  want.dout = (p < 30) ? dout_before[n] : expected_dout[n];
  want.done = !calibrates(n) && (p == 30 || p == 31);
  if (p < 0) want.done = !calibrates(n - 1);
  want.calibrating = (p < 30) ? calibrates(n) : calibrates(n + 1);
  return want;
endfunction

function automatic string edge_name(input int p);
  if (p == -2) return "R15 of the conversion before";
  if (p == -1) return "F15 of the conversion before";
  if (p >= 32) return "R0 of the next conversion";
  return $sformatf("%s%0d", (p % 2) ? "F" : "R", p / 2);
endfunction
