// Carvolt real-number model
`timescale 1ns / 1ps

// Front end, DAC and comparator
// Voltages are in V, capacitances in F, resistances in Ohm and times in s, as the
// parameter file gives them. The simulation time unit is 1 ns.
module carvolt_analog (
  input  real        vin,
  input  real        vref,
  input  logic       clk,
  input  logic       toprst,
  input  logic       hold,
  input  logic       track,
  input  logic       cal,
  input  logic       latch_en,
  input  logic [9:0] dac,
  output logic       comp
);

  localparam int  LEVELS = 5;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real STEP_NS = 1.0;
  localparam real UNSET = -1.0e99;

  // Parameters, each set by a block bench at the corner
  real c_sample = UNSET;               // X to BP, the 150 sampling units (model bench, ac)
  real c_bit [0:9];            // X to each DAC group (model bench, ac)
  real dac_level [0:9];        // each group's high level, VREF through its driver (model bench, tran)
  real c_term = UNSET;                 // X to the terminating unit (model bench, ac)
  real c_parasitic = UNSET;            // X to every fixed node, preamp gate and reset switch included (model bench, ac)
  real c_bp = UNSET;                   // everything on BP, the switch's own side included (model bench, ac)
  real ron_level [0:LEVELS-1]; // input levels of the on-resistance table (model bench, tran)
  real ron_ohm [0:LEVELS-1];   // switch on-resistance at those levels (model bench, tran)
  real r_source = UNSET;               // pin source resistance of the bench
  real bp_slew = UNSET;                // fastest rise of BP at the start of tracking, V/s (model bench, tran)
  real comparator_offset = UNSET;      // at X, preamp output offset over its gain (model bench, op)
  real comparator_gain = UNSET;        // preamp gain from X (model bench, ac)
  real comparator_noise = UNSET;       // rms at X, estimate from .noise (model bench, noise)
  real sampling_offset = UNSET;        // X against Y once the reset switches open (model bench, tran)
  real vref_step = UNSET;              // drop of the DAC's VREF at the MSB trial (model bench, tran)
  real vref_tau = UNSET;               // its settling time constant (model bench, tran)
  real temperature = UNSET;            // K, for the sampled kT/C

  int seed = 1;
  bit loaded = 1'b0;

  // State
  real bp = 0.0;
  real bp_sampled = 0.0;
  real bottom_sampled [0:9];
  real sampled_error = 0.0;
  real droop = 0.0;
  real droop_time = 0.0;
  logic [9:0] dac_before = '0;

  // Read the parameter file, "name value" a line, # starts a comment
  task automatic load(input string path);
    int fd, count, line;
    string name, text;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    line = 0;
    while (!$feof(fd)) begin
      count = $fgets(text, fd);
      line++;
      if (count == 0 || text.len() < 2 || text[0] == "#") continue;
      count = $sscanf(text, "%s %f", name, value);
      if (count != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", path, line, text);
      set(name, value, path, line);
    end
    $fclose(fd);
    check(path);
    loaded = 1'b1;
  endtask

  // Refuse a file that leaves a parameter unset or out of its range
  task automatic check(input string path);
    if (c_sample <= 0.0 || c_term <= 0.0 || c_parasitic < 0.0 || c_bp <= 0.0)
      $fatal(1, "model: %s leaves a capacitance unset or not positive", path);
    for (int k = 0; k < 10; k++)
    begin
      if (c_bit[k] <= 0.0) $fatal(1, "model: %s leaves c_b%0d unset or not positive", path, k);
      if (dac_level[k] <= 0.0) $fatal(1, "model: %s leaves dac_level_b%0d unset or not positive", path, k);
    end
    for (int i = 0; i < LEVELS; i++) begin
      if (ron_ohm[i] <= 0.0) $fatal(1, "model: %s leaves ron_ohm_%0d unset", path, i);
      if (i > 0 && ron_level[i] <= ron_level[i - 1])
        $fatal(1, "model: %s gives ron levels out of order", path);
    end
    if (r_source < 0.0 || bp_slew <= 0.0 || comparator_gain <= 0.0 || comparator_noise < 0.0 ||
        vref_step < 0.0 || vref_tau <= 0.0 || temperature <= 0.0 || comparator_offset == UNSET ||
        sampling_offset == UNSET)
      $fatal(1, "model: %s leaves a switch, comparator or reference parameter unset", path);
  endtask

  task automatic set(input string name, input real value, input string path, input int line);
    int index;
    if      (name == "c_sample")          c_sample = value;
    else if (name == "c_term")            c_term = value;
    else if (name == "c_parasitic")       c_parasitic = value;
    else if (name == "c_bp")              c_bp = value;
    else if (name == "r_source")          r_source = value;
    else if (name == "bp_slew")           bp_slew = value;
    else if (name == "comparator_offset") comparator_offset = value;
    else if (name == "comparator_gain")   comparator_gain = value;
    else if (name == "comparator_noise")  comparator_noise = value;
    else if (name == "sampling_offset")   sampling_offset = value;
    else if (name == "vref_step")         vref_step = value;
    else if (name == "vref_tau")          vref_tau = value;
    else if (name == "temperature")       temperature = value;
    else if ($sscanf(name, "c_b%d", index) == 1 && index >= 0 && index <= 9)
      c_bit[index] = value;
    else if ($sscanf(name, "dac_level_b%d", index) == 1 && index >= 0 && index <= 9)
      dac_level[index] = value;
    else if ($sscanf(name, "ron_level_%d", index) == 1 && index >= 0 && index < LEVELS)
      ron_level[index] = value;
    else if ($sscanf(name, "ron_ohm_%d", index) == 1 && index >= 0 && index < LEVELS)
      ron_ohm[index] = value;
    else
      $fatal(1, "model: %s line %0d, unknown parameter %s", path, line, name);
  endtask

  // Total capacitance on X
  function automatic real c_total();
    real sum;
    sum = c_sample + c_term + c_parasitic;
    for (int k = 0; k < 10; k++) sum += c_bit[k];
    return sum;
  endfunction

  // On-resistance, linear between table levels and flat beyond them
  function automatic real ron(input real level);
    if (level <= ron_level[0]) return ron_ohm[0];
    for (int i = 1; i < LEVELS; i++)
      if (level <= ron_level[i])
        return ron_ohm[i - 1] + (ron_ohm[i] - ron_ohm[i - 1]) *
               (level - ron_level[i - 1]) / (ron_level[i] - ron_level[i - 1]);
    return ron_ohm[LEVELS - 1];
  endfunction

  // Standard normal draw from the model's own seed
  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Droop of VREF at the DAC inverters, still settling from the last trial
  function automatic real vref_droop();
    real elapsed;
    elapsed = ($realtime - droop_time) * 1.0e-9;
    return droop * $exp(-elapsed / vref_tau);
  endfunction

  function automatic real bottom(input int k);
    return dac[k] ? dac_level[k] - vref_droop() : 0.0;
  endfunction

  // Charge balance on X after the sampling instant
  function automatic real x_node();
    real charge;
    if (toprst) return vref;
    charge = c_sample * (bp - bp_sampled);
    for (int k = 0; k < 10; k++) charge += c_bit[k] * (bottom(k) - bottom_sampled[k]);
    return vref + charge / c_total() + sampled_error;
  endfunction

  // Track the pin through the switch, slew-limited by the boost's series resistor
  always @(posedge track) begin
    while (track) begin
      real tau, change, limit;
      #(STEP_NS);
      tau = (ron(vin) + r_source) * c_bp;
      change = (vin - bp) * (1.0 - $exp(-STEP_NS * 1.0e-9 / tau));
      limit = bp_slew * STEP_NS * 1.0e-9;
      if (change > limit) change = limit;
      bp += change;
    end
  end

  // Ground BP through the hold and calibration switches
  always @(posedge hold or posedge cal) bp = 0.0;

  // Sample on the fall of TOPRST, with the kT/C of X and what the reset switches leave
  always @(negedge toprst) begin
    bp_sampled = bp;
    for (int k = 0; k < 10; k++) bottom_sampled[k] = bottom(k);
    sampled_error = $sqrt(BOLTZMANN * temperature / c_total()) * normal() + sampling_offset;
  end

  // Draw charge from VREF for every group that a trial lifts
  always @(dac) begin
    real lifted;
    lifted = 0.0;
    for (int k = 0; k < 10; k++)
      if (dac[k] && !dac_before[k]) lifted += c_bit[k];
    if (lifted > 0.0) begin
      droop = vref_droop() + vref_step * lifted / c_bit[9];
      droop_time = $realtime;
    end
    dac_before = dac;
  end

  // Decide while the latch clock is low, high when X lies above Y
  always @(negedge clk) begin
    if (latch_en) comp <= (x_node() - vref + comparator_offset + comparator_noise * normal()) > 0.0;
  end

  // Load the corner's parameters before the first clock edge
  initial begin
    string path;
    comp = 1'b0;
    for (int k = 0; k < 10; k++) begin
      c_bit[k] = UNSET;
      dac_level[k] = UNSET;
    end
    for (int i = 0; i < LEVELS; i++) begin
      ron_level[i] = UNSET;
      ron_ohm[i] = UNSET;
    end
    if (!$value$plusargs("carvolt_params=%s", path)) $fatal(1, "model: no +carvolt_params=FILE");
    void'($value$plusargs("carvolt_seed=%d", seed));
    load(path);
  end

endmodule

// Whole converter: the controller's own RTL around the analog model
module carvolt_model (
  input  real        vin,
  input  real        vref,
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] dout,
  output logic       done,
  output logic       calibrating
);

  logic       comp;
  logic [9:0] dac;
  logic       toprst, hold, track, cal, latch_en;

  carvolt_ctrl controller (
    .clk, .rst_n, .comp, .dac, .toprst, .hold, .track, .cal, .latch_en,
    .dout, .done, .calibrating
  );

  carvolt_analog analog (
    .vin, .vref, .clk, .toprst, .hold, .track, .cal, .latch_en, .dac, .comp
  );

endmodule
