// Testbench that drives the channel model with charges and reports the rising-edge widths.
`timescale 1ns/1ps
module model_tb;

  // MODEL PARAMETERS
  // Set on the command line (iverilog -P) from a characterisation run.
  parameter real CsaGain         = 0.0;
  parameter real CsaRiseNs       = 0.0;
  parameter real CsaSlewVPerNs   = 0.0;
  parameter real CsaDecayNs      = 0.0;
  parameter real ShaperGain      = 0.0;
  parameter real ShaperCrNs      = 0.0;
  parameter real ShaperRcNs      = 0.0;
  parameter real ShaperAmpNs     = 0.0;
  parameter real BaselineV       = 0.0;
  parameter real LowerTripV      = 0.0;
  parameter real LowerDelayNs    = 0.0;
  parameter real LowerSpreadNs   = 0.0;
  parameter real LowerKnee       = 0.0;
  parameter real UpperTripV      = 0.0;
  parameter real UpperDelayNs    = 0.0;
  parameter real UpperSpreadNs   = 0.0;
  parameter real UpperKnee       = 0.0;

  localparam int    Charges      = 16;      // log-spaced from 5 to 100 fC
  localparam real   IsolatedNs   = 20000.0; // apart, so that Rf*Cf has decayed
  localparam int    MaxEvents    = 20000;
  localparam real   ArrivalNs    = 20.5;    // middle of the fixture's injection edge

  logic       clk;
  logic       rst_n = 1'b0;
  logic [3:0] delay;
  logic [3:0] width;
  real        shaper;
  logic       cmp_lower, cmp_upper, hit_lower, hit_upper, rst_amp, rst_shaper, mask;

  channel_model #(
    .CsaGain (CsaGain), .CsaRiseNs (CsaRiseNs), .CsaSlewVPerNs (CsaSlewVPerNs), .CsaDecayNs (CsaDecayNs),
    .ShaperGain (ShaperGain), .ShaperCrNs (ShaperCrNs), .ShaperRcNs (ShaperRcNs),
    .ShaperAmpNs (ShaperAmpNs), .BaselineV (BaselineV),
    .LowerTripV (LowerTripV), .LowerDelayNs (LowerDelayNs), .LowerSpreadNs (LowerSpreadNs),
    .LowerKnee (LowerKnee),
    .UpperTripV (UpperTripV), .UpperDelayNs (UpperDelayNs), .UpperSpreadNs (UpperSpreadNs),
    .UpperKnee (UpperKnee)
  ) dut (.*);

  bench_clock clock (.clk (clk));

  initial #3.0 rst_n = 1'b1;

  // HIT RECORD
  real lower_rises[$];
  real upper_rises[$];

  always @(posedge hit_lower) lower_rises.push_back($realtime);
  always @(posedge hit_upper) upper_rises.push_back($realtime);

  // Width of the pair that starts in [from, to): the first lower rise there and
  // the first upper rise after it, before the next lower rise. Zero if none.
  function automatic real pair_width(real from_ns, real to_ns);
    int lower_index;
    real lower_ns, next_lower_ns;
    lower_index = -1;
    foreach (lower_rises[index])
      if (lower_index < 0 && lower_rises[index] >= from_ns && lower_rises[index] < to_ns)
        lower_index = index;
    if (lower_index < 0) return 0.0;
    lower_ns = lower_rises[lower_index];
    next_lower_ns = (lower_index + 1 < lower_rises.size()) ? lower_rises[lower_index + 1] : 1.0e30;
    foreach (upper_rises[index])
      if (upper_rises[index] > lower_ns && upper_rises[index] < next_lower_ns)
        return upper_rises[index] - lower_ns;
    return 0.0;
  endfunction

  function automatic real grid_charge(int index);
    return 5.0e-15 * (20.0 ** (real'(index) / real'(Charges - 1)));
  endfunction

  // ISOLATED EVENTS
  // One event of each charge on the grid, far apart, in the mode of the pins.
  real isolated_width[Charges];

  task automatic isolated_events(real start_ns);
    real arrival_ns;
    for (int index = 0; index < Charges; index++) begin
      arrival_ns = start_ns + index * IsolatedNs;
      #(arrival_ns - $realtime);
      dut.inject(grid_charge(index));
    end
    #(start_ns + Charges * IsolatedNs - $realtime);
    for (int index = 0; index < Charges; index++)
      isolated_width[index] = pair_width(start_ns + index * IsolatedNs, start_ns + index * IsolatedNs + 1000.0);
  endtask

  // RUNS
  string mode;
  real   charge_fc;
  real   rate_mhz;
  int    events;
  int    seed;
  int    pin;

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "model_tb: +mode=single, transfer or train is required");
    if (!$value$plusargs("width=%d", pin)) $fatal(1, "model_tb: +width is required");
    width = pin[3:0];
    if (!$value$plusargs("delay=%d", pin)) $fatal(1, "model_tb: +delay is required");
    delay = pin[3:0];

    // One event, as in the transistor run of the characterisation
    if (mode == "single") begin
      real result;
      if (!$value$plusargs("charge_fc=%g", charge_fc)) $fatal(1, "model_tb: +charge_fc is required");
      #(ArrivalNs - $realtime);
      dut.inject(charge_fc * 1.0e-15);
      #1000.0;
      result = pair_width(ArrivalNs, ArrivalNs + 1000.0);
      if (result <= 0.0) $fatal(1, "model_tb: no hit pair at %g fC", charge_fc);
      $display("width_ns = %.6g", result);
    end else if (mode == "transfer") begin
      isolated_events(ArrivalNs);
      for (int index = 0; index < Charges; index++)
        $display("transfer %.6g %.6g", grid_charge(index) * 1.0e15, isolated_width[index]);

    // Poisson train after the isolated events. An event is good when its pair
    // width lies within 5% of the isolated width of its charge, and lost when
    // it gives no pair before the next event arrives.
    end else if (mode == "train") begin
      real arrival[MaxEvents];
      int  which[MaxEvents];
      real start_ns, mean_ps, measured, expected;
      int  good, lost;
      if (!$value$plusargs("rate_mhz=%g", rate_mhz) || !$value$plusargs("events=%d", events)
          || !$value$plusargs("seed=%d", seed))
        $fatal(1, "model_tb: +rate_mhz, +events and +seed are required");
      if (events < 1 || events > MaxEvents) $fatal(1, "model_tb: events must be 1 to %0d", MaxEvents);
      isolated_events(ArrivalNs);
      for (int index = 0; index < Charges; index++)
        if (isolated_width[index] <= 0.0) $fatal(1, "model_tb: no isolated pair at %g fC", grid_charge(index) * 1.0e15);

      mean_ps = 1.0e6 / rate_mhz;
      start_ns = $realtime + IsolatedNs;
      arrival[0] = start_ns;
      for (int index = 1; index < events; index++)
        arrival[index] = arrival[index - 1] + 1.0e-3 * (1 + $dist_exponential(seed, int'(mean_ps)));
      for (int index = 0; index < events; index++)
        which[index] = $dist_uniform(seed, 0, Charges - 1);
      for (int index = 0; index < events; index++) begin
        #(arrival[index] - $realtime);
        dut.inject(grid_charge(which[index]));
      end
      #(IsolatedNs);

      good = 0;
      lost = 0;
      for (int index = 0; index < events; index++) begin
        measured = pair_width(arrival[index], (index + 1 < events) ? arrival[index + 1] : arrival[index] + 1000.0);
        expected = isolated_width[which[index]];
        if (measured <= 0.0) lost++;
        else if (measured > 0.95 * expected && measured < 1.05 * expected) good++;
      end
      $display("train rate_mhz = %g events = %0d good = %0d lost = %0d", rate_mhz, events, good, lost);
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
