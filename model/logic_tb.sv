// Self-checking testbench for the reset sequence around the channel model.
`timescale 1ns/1ps
module logic_tb;

  localparam int  Charges      = 5;
  localparam real QuietNs      = 2000.0;  // after an event that a reset cleared
  localparam real SettleNs     = 20000.0; // after charge that no reset cleared, ten Rf*Cf
  localparam real LimitNs      = 5.0e6;
  localparam real TolerancePct = 0.1;
  localparam real ToleranceNs  = 0.003;

  // An accepted event starts from a channel at rest, cleared by a reset or 20 us
  // after the last charge (6e-5 of it is left), so its width repeats the isolated
  // one but for the 1 ps rounding of its two edges and for the step grid, which
  // a late event shares with the event before it. Both stay near 1 ps, and the
  // tolerance of 0.1% plus 3 ps leaves room for them without hiding an event
  // that started from a shaper out of rest.

  real charge_fc[Charges] = '{5.0, 10.0, 20.0, 50.0, 100.0};
  localparam int Probe = 2;  // 20 fC, first of every pair and probe after each group

  // CHANNEL
  // A fixed channel near the typical corner. The sequence is under test, not the
  // analog figures.
  logic       clk;
  logic       rst_n;
  logic [3:0] delay = 4'd1;
  logic [3:0] width = 4'd7;
  real        shaper;
  logic       cmp_lower, cmp_upper, hit_lower, hit_upper, rst_amp, rst_shaper, mask;

  channel_model #(
    .CsaGain       (2.49e12),
    .CsaRiseNs     (4.24),
    .CsaSlewVPerNs (1.0),
    .CsaDecayNs    (2070.0),
    .ShaperGain    (5.07),
    .ShaperCrNs    (55.2),
    .ShaperRcNs    (40.2),
    .ShaperAmpNs   (0.086),
    .BaselineV     (0.798),
    .LowerTripV    (0.7907),
    .LowerDelayNs  (1.19),
    .LowerSpreadNs (2.37),
    .LowerKnee     (2.95),
    .UpperTripV    (0.7797),
    .UpperDelayNs  (1.67),
    .UpperSpreadNs (2.08),
    .UpperKnee     (3.02)
  ) dut (.*);

  bench_clock clock (.clk (clk));

  // The expected counts follow the parameters that the sequencer was built with.
  int shaper_lag;
  int mask_hold;
  initial begin
    shaper_lag = dut.reset_sequencer.ShaperLag;
    mask_hold = dut.reset_sequencer.MaskHold;
  end

  // TDC REJECTION RULE
  // A time-to-digital converter behind the channel rejects a lower hit with no
  // upper hit, and a pair of one lower and then one upper hit wider than
  // LongestValidNs. That is the longest 5 fC width of the four corners, 18.88 ns
  // at ss_1v08_m40 on the transistors (model bench, clean-clone run of d08da99),
  // times 1.108, the stretch of an ideal CR-RC pulse whose thresholds sit 0.1 fC
  // further apart, the 3 sigma error left by the planned 5-bit trim. The rule
  // holds for a trimmed channel only: the untrimmed errors of the thresholds
  // bench (-0.78 fC lower, +0.59 fC upper) stretch the same width to about 33 ns.
  localparam real LongestValidNs = 20.9;

  function automatic bit rejected(int lowers, int uppers, real width_ns);
    return (lowers == 1 && uppers == 0) || (lowers == 1 && uppers == 1 && width_ns > LongestValidNs);
  endfunction

  initial begin
    #(LimitNs);
    $fatal(1, "logic_tb: simulated time limit reached");
  end

  // CHECKS
  int    checks = 0;
  int    failures = 0;
  int    unrejected = 0;  // misencoded events that the rejection rule lets through
  string scenario = "start";
  real   worst_deviation_ns = 0.0;

  task automatic check(bit passed, string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s: %s (%0.3f ns)", scenario, what, $realtime);
    end
  endtask

  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // Icarus 13 gave wrong counts from $countones on a function result, so the
  // bits are counted here.
  function automatic int count_ones(logic [6:0] bits);
    int count = 0;
    foreach (bits[index]) if (bits[index] === 1'b1) count++;
    return count;
  endfunction

  function automatic logic [6:0] unknown_outputs();
    return {!known(cmp_lower), !known(cmp_upper), !known(hit_lower), !known(hit_upper),
            !known(rst_amp), !known(rst_shaper), !known(mask)};
  endfunction

  // CLOCK EDGE RECORD
  int          edge_index = 0;
  real         edge_ns = 0.0;
  logic [31:0] seen_high = '0;  // cmp_upper at the latest rising edges, bit 0 the last

  always @(posedge clk) begin
    edge_index++;
    edge_ns = $realtime;
    seen_high = {seen_high[30:0], cmp_upper === 1'b1};
  end

  // SEQUENCE MONITOR
  // Outputs are read at the falling edge, after the rising edge that set them.
  bit   monitoring = 1'b0;
  logic was_amp = 1'b0, was_shaper = 1'b0, was_mask = 1'b0;
  int   amp_fall_due = -1;
  int   shaper_fall_due = -1;
  int   release_due = -1;
  int   mask_rise_edge = 0;
  int   resets_in_mask = 0;
  int   masks_started = 0;
  int   mask_resets[$];
  int   unknown_samples = 0;

  always @(negedge clk) begin : monitor
    bit amp_rose, amp_fell, shaper_rose, shaper_fell, mask_rose, mask_fell;
    if (monitoring && rst_n === 1'b1) begin
      if (unknown_outputs() != 7'b0) begin
        unknown_samples++;
        if (unknown_samples <= 10) $display("unknown output %b at %0.3f ns", unknown_outputs(), $realtime);
      end

      amp_rose    = rst_amp === 1'b1 && !was_amp;
      amp_fell    = rst_amp === 1'b0 && was_amp;
      shaper_rose = rst_shaper === 1'b1 && !was_shaper;
      shaper_fell = rst_shaper === 1'b0 && was_shaper;
      mask_rose   = mask === 1'b1 && !was_mask;
      mask_fell   = mask === 1'b0 && was_mask;

      // Start of a sequence
      if (mask_rose) begin
        check(amp_rose && shaper_rose, "rst_amp, rst_shaper and mask asserted together");
        check(width != 4'd0, "reset and mask asserted at width 0");
        check(seen_high[delay + 2] && !seen_high[delay + 3],
              $sformatf("rst_amp not %0d edges after cmp_upper rose (two synchroniser stages, the state, delay)", delay + 3));
        masks_started++;
        mask_rise_edge = edge_index;
        resets_in_mask = 1;
        amp_fall_due = edge_index + width;
      end else if (amp_rose) begin
        check(was_mask && edge_index == release_due,
              $sformatf("rst_amp rose other than at a mask rise or %0d cycles after rst_shaper fell", mask_hold));
        check(shaper_rose, "rst_shaper not asserted again with rst_amp");
        resets_in_mask++;
        amp_fall_due = edge_index + width;
      end
      if (shaper_rose && !amp_rose) check(1'b0, "rst_shaper rose without rst_amp");

      // Staggered release
      if (amp_fell || edge_index == amp_fall_due)
        check(amp_fell && edge_index == amp_fall_due, $sformatf("rst_amp not held for %0d cycles", width));
      if (amp_fell) shaper_fall_due = edge_index + shaper_lag;
      if (shaper_fell || edge_index == shaper_fall_due)
        check(shaper_fell && edge_index == shaper_fall_due,
              $sformatf("rst_shaper not released %0d cycles after rst_amp", shaper_lag));
      if (shaper_fell) release_due = edge_index + mask_hold;

      // The decision after MaskHold cycles sees cmp_upper as it was two edges
      // earlier, through the synchroniser.
      if (edge_index == release_due) begin
        if (seen_high[2]) check(amp_rose && mask === 1'b1, "reset not repeated under the mask with cmp_upper high");
        else              check(mask_fell, $sformatf("mask not released %0d cycles after rst_shaper", mask_hold));
      end else if (mask_fell) begin
        check(1'b0, "mask released out of turn");
      end
      if (mask_fell) begin
        check(edge_index - mask_rise_edge == resets_in_mask * (width + shaper_lag + mask_hold),
              $sformatf("mask held %0d cycles for %0d resets", edge_index - mask_rise_edge, resets_in_mask));
        mask_resets.push_back(resets_in_mask);
      end
    end else begin
      amp_fall_due = -1;
      shaper_fall_due = -1;
      release_due = -1;
    end
    was_amp = rst_amp === 1'b1;
    was_shaper = rst_shaper === 1'b1;
    was_mask = mask === 1'b1;
  end

  // The sequencer's outputs are registered.
  always @(rst_amp or rst_shaper or mask)
    if (monitoring && rst_n === 1'b1)
      check($realtime == edge_ns, "rst_amp, rst_shaper or mask changed away from a rising clock edge");

  // HIT RECORD
  real lower_rises[$];
  real upper_rises[$];

  always @(posedge hit_lower) lower_rises.push_back($realtime);
  always @(posedge hit_upper) upper_rises.push_back($realtime);

  function automatic int count_rises(bit upper, real from_ns, real to_ns);
    int count = 0;
    if (upper) begin
      foreach (upper_rises[index])
        if (upper_rises[index] >= from_ns && upper_rises[index] < to_ns) count++;
    end else begin
      foreach (lower_rises[index])
        if (lower_rises[index] >= from_ns && lower_rises[index] < to_ns) count++;
    end
    return count;
  endfunction

  function automatic real first_rise(bit upper, real from_ns, real to_ns);
    if (upper) begin
      foreach (upper_rises[index])
        if (upper_rises[index] >= from_ns && upper_rises[index] < to_ns) return upper_rises[index];
    end else begin
      foreach (lower_rises[index])
        if (lower_rises[index] >= from_ns && lower_rises[index] < to_ns) return lower_rises[index];
    end
    return -1.0;
  endfunction

  // ENCODED WIDTH
  real isolated_ns[Charges];

  function automatic real pair_width(real from_ns, real to_ns);
    real lower_ns, upper_ns;
    if (count_rises(1'b0, from_ns, to_ns) != 1 || count_rises(1'b1, from_ns, to_ns) != 1) return -1.0;
    lower_ns = first_rise(1'b0, from_ns, to_ns);
    upper_ns = first_rise(1'b1, from_ns, to_ns);
    return (upper_ns > lower_ns) ? upper_ns - lower_ns : -1.0;
  endfunction

  // One lower and then one upper hit in the window, of the isolated width of the charge
  task automatic check_pair(string what, int charge, real from_ns, real to_ns);
    real measured_ns, deviation_ns;
    bit  in_tolerance;
    measured_ns = pair_width(from_ns, to_ns);
    check(measured_ns > 0.0, $sformatf("%s: %0d lower and %0d upper hits, not one lower and then one upper", what,
          count_rises(1'b0, from_ns, to_ns), count_rises(1'b1, from_ns, to_ns)));
    deviation_ns = measured_ns - isolated_ns[charge];
    if (deviation_ns < 0.0) deviation_ns = -deviation_ns;
    in_tolerance = measured_ns > 0.0 && isolated_ns[charge] > 0.0
             && deviation_ns <= 0.01 * TolerancePct * isolated_ns[charge] + ToleranceNs;
    if (in_tolerance && deviation_ns > worst_deviation_ns) worst_deviation_ns = deviation_ns;
    if (!in_tolerance && !rejected(count_rises(1'b0, from_ns, to_ns), count_rises(1'b1, from_ns, to_ns), measured_ns))
      unrejected++;
    if (measured_ns > 0.0)
      check(in_tolerance, $sformatf("%s: width %0.4f ns against %0.4f ns isolated at %g fC", what, measured_ns,
                                    isolated_ns[charge], charge_fc[charge]));
    else
      check(1'b0, $sformatf("%s: no width to hold against %0.4f ns isolated at %g fC", what,
                            isolated_ns[charge], charge_fc[charge]));
  endtask

  // Polls at falling edges, so a mask found there rose at the rising edge before.
  task automatic wait_mask(input int cycles, output bit found);
    found = 1'b0;
    for (int cycle = 0; cycle < cycles && !found; cycle++) begin
      @(negedge clk);
      found = mask === 1'b1;
    end
  endtask

  task automatic check_quiet(string what);
    check(mask === 1'b0 && rst_amp === 1'b0 && rst_shaper === 1'b0 && cmp_lower === 1'b0 && cmp_upper === 1'b0,
          {what, ": channel not idle"});
  endtask

  // EVENTS
  // One event on a channel at rest, 'phase' after a rising clock edge
  task automatic isolated_event(string name, int charge, real phase_ns, bit reference, int masks);
    real arrival_ns, end_ns;
    int  masks_before, resets_before, unknowns_before;
    scenario = $sformatf("%s, %g fC, delay %0d, width %0d", name, charge_fc[charge], delay, width);
    masks_before = masks_started;
    resets_before = mask_resets.size();
    unknowns_before = unknown_samples;

    @(posedge clk);
    #(phase_ns);
    arrival_ns = $realtime;
    dut.inject(charge_fc[charge] * 1.0e-15);
    #((width == 4'd0) ? SettleNs : QuietNs);
    end_ns = $realtime;

    if (reference) begin
      isolated_ns[charge] = pair_width(arrival_ns, end_ns);
      check(isolated_ns[charge] > 0.0, "no isolated pair of one lower and then one upper hit");
    end else begin
      check_pair("event", charge, arrival_ns, end_ns);
    end
    check(masks_started - masks_before == masks, $sformatf("%0d masks, expected %0d", masks_started - masks_before, masks));
    if (masks > 0)
      check(mask_resets.size() - resets_before == masks && mask_resets[$] == 1, "mask not ended after one reset");
    check(unknown_samples == unknowns_before, "unknown output");
    check_quiet("after the event");
  endtask

  // A 20 fC event and a second one 'offset' after its mask rose. The second
  // must give no hit, or, when its pulse reaches the lower threshold only after
  // the mask has fallen, one pair of the isolated width of its charge. A charge
  // that arrives while S2 and S3 are still closed is partly cleared and can
  // come out as a smaller one: a longer pair or a lone lower hit. Such a case
  // is counted and listed as a miss, apart from the failures. Every second
  // event that is neither lost nor encoded is also held against the rejection
  // rule, and one that the rule lets through is counted as unrejected.
  // 'resets' counts the resets from the first mask on, and 'same_mask' asks
  // that they all fall under the first mask.
  int misses = 0;

  task automatic miss(string what);
    misses++;
    $display("MISS %s: %s (%0.3f ns)", scenario, what, $realtime);
  endtask

  task automatic classify_second(int lowers, int uppers, real measured_ns, int reference);
    if (lowers == 1 && uppers == 0)
      miss("partly cleared, a lone lower hit");
    else if (reference >= 0 && measured_ns > isolated_ns[reference])
      miss($sformatf("partly cleared, width %0.3f ns against %0.3f ns isolated", measured_ns, isolated_ns[reference]));
    else
      check(1'b0, $sformatf("%0d lower and %0d upper hits from the second event", lowers, uppers));
  endtask

  task automatic masked_event(string name, real second_fc, real offset_ns, int resets, bit same_mask);
    real first_ns, second_ns, mask_ns, end_ns, measured_ns;
    int  lowers, uppers, masks_before, unknowns_before, reference, total;
    bit  found;
    reference = -1;
    foreach (charge_fc[charge]) if (charge_fc[charge] == second_fc) reference = charge;
    scenario = $sformatf("%s, 20 fC then %g fC %0.1f ns into the mask", name, second_fc, offset_ns);
    masks_before = mask_resets.size();
    unknowns_before = unknown_samples;

    @(posedge clk);
    #1.3;
    first_ns = $realtime;
    dut.inject(charge_fc[Probe] * 1.0e-15);
    wait_mask(40, found);
    check(found, "no mask after the first event");
    mask_ns = edge_ns;
    #(mask_ns + offset_ns - $realtime);
    second_ns = $realtime;
    dut.inject(second_fc * 1.0e-15);
    #(SettleNs);
    end_ns = $realtime;

    check_pair("first event", Probe, first_ns, second_ns);
    lowers = count_rises(1'b0, second_ns, end_ns);
    uppers = count_rises(1'b1, second_ns, end_ns);
    measured_ns = pair_width(second_ns, end_ns);
    if (lowers == 0 && uppers == 0) begin
      check(1'b1, "second event lost");
    end else if (reference >= 0 && measured_ns > 0.0
                 && measured_ns - isolated_ns[reference] <= 0.01 * TolerancePct * isolated_ns[reference] + ToleranceNs
                 && isolated_ns[reference] - measured_ns <= 0.01 * TolerancePct * isolated_ns[reference] + ToleranceNs) begin
      check(1'b1, "second event encoded");
    end else begin
      if (!rejected(lowers, uppers, measured_ns)) begin
        unrejected++;
        $display("UNREJECTED %s: %0d lower and %0d upper hits, width %0.3f ns (%0.3f ns)", scenario, lowers, uppers,
                 measured_ns, $realtime);
      end
      classify_second(lowers, uppers, measured_ns, reference);
    end

    check(mask_resets.size() > masks_before, "first mask not ended");
    total = 0;
    for (int index = masks_before; index < mask_resets.size(); index++) total += mask_resets[index];
    if (resets > 0)
      check(total == resets, $sformatf("%0d resets from the first mask on, expected %0d", total, resets));
    if (same_mask && mask_resets.size() > masks_before)
      check(mask_resets[masks_before] == resets,
            $sformatf("first mask ended after %0d resets, expected %0d under the same mask", mask_resets[masks_before], resets));
    check(unknown_samples == unknowns_before, "unknown output");
    check_quiet("after the second event");
  endtask

  // SEQUENCE RUN
  task automatic sequence_run();
    bit found;
    int masks_before;

    // Reset released with the comparator low
    rst_n = 1'b0;
    #13.0;
    rst_n = 1'b1;
    monitoring = 1'b1;
    #100.0;
    check_quiet("after reset");

    // ISOLATED EVENTS
    // The first pass gives the reference widths, the second repeats it at
    // another phase of the clock.
    for (int charge = 0; charge < Charges; charge++)
      isolated_event("isolated reference", charge, 0.7, 1'b1, 1);
    for (int charge = 0; charge < Charges; charge++)
      isolated_event("isolated", charge, 3.1, 1'b0, 1);
    for (int charge = 0; charge < Charges - 1; charge++)
      check(isolated_ns[charge] > isolated_ns[charge + 1],
            $sformatf("isolated width not falling from %g to %g fC", charge_fc[charge], charge_fc[charge + 1]));

    // PIN EXTREMES
    foreach (charge_fc[charge]) begin
      delay = 4'd0;  width = 4'd1;  isolated_event("pins", charge, 1.9, 1'b0, 1);
      delay = 4'd0;  width = 4'd15; isolated_event("pins", charge, 4.4, 1'b0, 1);
      delay = 4'd15; width = 4'd1;  isolated_event("pins", charge, 0.2, 1'b0, 1);
      delay = 4'd15; width = 4'd15; isolated_event("pins", charge, 2.6, 1'b0, 1);
    end

    // WIDTH 0
    // No reset and no mask, and the time-invariant pulses are still encoded.
    delay = 4'd1;
    width = 4'd0;
    foreach (charge_fc[charge]) isolated_event("width 0", charge, 1.3, 1'b0, 0);
    width = 4'd7;
    isolated_event("back from width 0", Probe, 1.3, 1'b0, 1);

    // LATE EVENTS
    // S2 and S3 open (width + ShaperLag) cycles after the mask rises.
    // The late 100 fC event crosses the upper threshold after the decision that
    // ends the first mask, so it is reset under a new mask.
    masked_event("during rst_amp", 50.0, 12.5, 1, 1'b1);
    masked_event("during the release", 100.0, 5.0 * (width + shaper_lag) - 3.0, 2, 1'b0);
    masked_event("during the release", 5.0, 5.0 * (width + shaper_lag) - 1.5, 0, 1'b0);
    // A charge above the table crosses the upper threshold within the cycle
    // after S2 and S3 open. The decision that ends the mask sees cmp_upper
    // MaskHold - 2 cycles after they open, so from MaskHold 3 on the reset is
    // repeated under the same mask, and below it the charge gets a new mask.
    masked_event("at the release", 300.0, 5.0 * (width + shaper_lag) + 1.0, 2, mask_hold >= 3);
    isolated_event("after the late events", Probe, 1.3, 1'b0, 1);

    // DEAD TIME
    // Second events placed in the middle of every cycle of the mask
    foreach (charge_fc[charge])
      for (int cycle = 0; cycle < width + shaper_lag + mask_hold; cycle++)
        masked_event("dead time", charge_fc[charge], 5.0 * cycle + 2.5, 0, 1'b0);
    isolated_event("after the dead time", Probe, 1.3, 1'b0, 1);

    // REARMING
    // A comparator that is already high when rst_n is released is no event.
    scenario = "rst_n released with cmp_upper high";
    rst_n = 1'b0;
    #20.0;
    dut.inject(charge_fc[Charges - 1] * 1.0e-15);
    found = 1'b0;
    for (int step = 0; step < 400 && !found; step++) begin
      #0.1;
      found = cmp_upper === 1'b1;
    end
    #20.0;
    check(found && cmp_upper === 1'b1, "cmp_upper not high at the release");
    masks_before = masks_started;
    rst_n = 1'b1;
    #(SettleNs);
    check(masks_started == masks_before, "reset sequence started by a comparator that was high before the release");
    check_quiet("after the release");
    isolated_event("after rst_n", Probe, 1.3, 1'b0, 1);
    isolated_event("after rst_n", 0, 3.8, 1'b0, 1);
  endtask

  // RESET RUN
  // Outputs are sampled at both clock edges and at every change for 2 us after
  // each release of rst_n, and each output found unknown counts once a release.
  bit         watching = 1'b0;
  logic [6:0] unknown_seen;

  always @(clk or cmp_lower or cmp_upper or hit_lower or hit_upper or rst_amp or rst_shaper or mask)
    if (watching) unknown_seen |= unknown_outputs();

  task automatic watch_release(inout int unknowns);
    unknown_seen = 7'b0;
    watching = 1'b1;
    #0;
    unknown_seen |= unknown_outputs();
    #200.0;
    dut.inject(charge_fc[Probe] * 1.0e-15);
    #1800.0;
    watching = 1'b0;
    unknowns += count_ones(unknown_seen);
  endtask

  task automatic reset_run();
    int unknowns = 0;
    bit found = 1'b0;

    #0.5;
    $display("outputs unknown before the first reset: %0d of 7", count_ones(unknown_outputs()));
    #0.5;
    rst_n = 1'b0;

    // Release with cmp_upper high
    #50.0;
    dut.inject(charge_fc[Charges - 1] * 1.0e-15);
    for (int step = 0; step < 400 && !found; step++) begin
      #0.1;
      found = cmp_upper === 1'b1;
    end
    #20.0;
    if (!found || cmp_upper !== 1'b1) $fatal(1, "logic_tb: cmp_upper not high before the first release");
    rst_n = 1'b1;
    watch_release(unknowns);

    // Release with cmp_upper low
    #(SettleNs);
    rst_n = 1'b0;
    #100.0;
    if (cmp_upper !== 1'b0) $fatal(1, "logic_tb: cmp_upper not low before the second release");
    rst_n = 1'b1;
    watch_release(unknowns);

    $display("reset_unknowns = %0d", unknowns);
  endtask

  initial begin
    if ($test$plusargs("reset")) begin
      reset_run();
    end else begin
      sequence_run();
      $display("widths within tolerance differ from isolated by at most %0.4f ns", worst_deviation_ns);
      $display("logic_tb: %0d checks, %0d failed, %0d misses listed", checks, failures, misses);
      $display("failures = %0d", failures);
      $display("dead_time_misses = %0d", misses);
      $display("misencoded_unrejected = %0d", unrejected);
    end
    $finish;
  end

endmodule
