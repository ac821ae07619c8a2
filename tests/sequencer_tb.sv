// Self-checking testbench for the reset sequencer at the RTL.
`timescale 1ns/1ps
module sequencer_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_upper = 1'b0;
  logic [3:0] delay = 4'd1;
  logic [3:0] width = 4'd5;
  logic       rst_amp, rst_shaper, mask;
  int         failures = 0;
  int         unknowns = 0;
  int         checks = 0;

  sequencer dut (.*);

  // The expected counts follow the parameters that the sequencer was built with.
  int shaper_lag;
  int mask_hold;
  initial begin
    shaper_lag = dut.ShaperLag;
    mask_hold = dut.MaskHold;
  end

  // PACKED WRAPPER
  // Built with its own defaults, it must follow the sequencer edge for edge.
  logic [2:0] packed_outputs;

  sequencer_cosim wrapper (
    .din  ({width, delay, cmp_upper, rst_n, clk}),
    .dout (packed_outputs)
  );

  always #2.5 clk = ~clk;

  // UNKNOWN OUTPUTS
  always @(negedge clk)
    if (rst_n && (^{rst_amp, rst_shaper, mask}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %0t", $time);
    end

  int wrapper_mismatches = 0;

  always @(negedge clk)
    if (rst_n === 1'b1 && packed_outputs !== {mask, rst_shaper, rst_amp}) begin
      wrapper_mismatches++;
      $display("FAIL wrapper outputs %b against %b at %0t", packed_outputs, {mask, rst_shaper, rst_amp}, $time);
    end

  // GATED CLOCK EDGES
  int gated_edges = 0;

  always @(posedge dut.gated_clk) gated_edges++;

  task automatic check_idle_clock(string what, int cycles);
    int edges_before;
    edges_before = gated_edges;
    repeat (cycles) @(posedge clk);
    #0.1;
    checks++;
    if (gated_edges != edges_before) begin
      failures++;
      $display("FAIL %s: %0d gated clock edges in %0d idle cycles", what, gated_edges - edges_before, cycles);
    end
  endtask

  task automatic check(string what, logic value, logic expected);
    checks++;
    if (value !== expected) begin
      failures++;
      $display("FAIL %s at %0t: %b, expected %b", what, $time, value, expected);
    end
  endtask

  function automatic logic output_bit(int which);
    case (which)
      0:       return rst_amp;
      1:       return rst_shaper;
      default: return mask;
    endcase
  endfunction

  localparam int RstAmp = 0, RstShaper = 1, Mask = 2;

  // Clock edges counted from now until an output equals 'level', at most 'limit'
  task automatic edges_until(input int which, input logic level, input int limit, output int count);
    count = 0;
    while (output_bit(which) !== level && count < limit) begin
      @(posedge clk);
      #0.1;
      count++;
    end
  endtask

  task automatic pulse_upper(real length_ns);
    cmp_upper = 1'b1;
    #(length_ns);
    cmp_upper = 1'b0;
  endtask

  task automatic check_cycles(string what, int count, int expected);
    checks++;
    if (count != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", what, count, expected);
    end
  endtask

  // One full sequence: asserted together, rst_amp for 'width' cycles,
  // rst_shaper ShaperLag cycles longer, mask MaskHold cycles after rst_shaper.
  task automatic check_sequence(string name);
    int count;
    edges_until(RstAmp, 1'b1, 40, count);
    check({name, ": rst_amp asserted"}, rst_amp, 1'b1);
    check({name, ": rst_shaper with rst_amp"}, rst_shaper, 1'b1);
    check({name, ": mask with rst_amp"}, mask, 1'b1);
    edges_until(RstAmp, 1'b0, 40, count);
    check_cycles({name, ": rst_amp cycles"}, count, width);
    edges_until(RstShaper, 1'b0, 40, count);
    check_cycles({name, ": rst_shaper cycles after rst_amp"}, count, shaper_lag);
    edges_until(Mask, 1'b0, 40, count);
    check_cycles({name, ": mask cycles after rst_shaper"}, count, mask_hold);
  endtask

  int count;

  initial begin
    // RESET
    cmp_upper = 1'bx;
    #7 check("rst_amp in reset", rst_amp, 1'b0);
    check("rst_shaper in reset", rst_shaper, 1'b0);
    check("mask in reset", mask, 1'b0);
    // A comparator that is high when reset is released is not an event.
    cmp_upper = 1'b1;
    #10 rst_n = 1'b1;
    repeat (12) begin
      @(posedge clk);
      #0.1;
      check("comparator high out of reset: rst_amp", rst_amp, 1'b0);
    end
    cmp_upper = 1'b0;
    repeat (4) @(posedge clk);

    // IDLE
    // Armed and quiet, only the synchroniser and the gate are clocked.
    check_idle_clock("armed", 20);

    // TRIGGER LATENCY
    // Clock edges from the cmp_upper edge to rst_amp: two synchroniser stages,
    // then the state, which asserts the reset at once at delay 0 and after
    // 'delay' more cycles otherwise. The gated state must see the crossing on
    // the edge after the second stage, so the count is that of a free clock.
    for (int setting = 0; setting < 3; setting++) begin
      delay = (setting == 0) ? 4'd0 : (setting == 1) ? 4'd1 : 4'd4;
      #1.3 fork
        pulse_upper(8.0);
        begin
          edges_until(RstAmp, 1'b1, 40, count);
          check_cycles($sformatf("delay %0d: cmp_upper edge to rst_amp", delay), count, delay + 3);
        end
      join
      check_sequence($sformatf("delay %0d", delay));
      repeat (5) @(posedge clk);
      check_idle_clock($sformatf("armed after delay %0d", delay), 10);
    end
    delay = 4'd1;

    // LONGER DELAY AND WIDTH
    delay = 4'd3;
    width = 4'd7;
    fork
      pulse_upper(8.0);
      check_sequence("delay 3 width 7");
    join
    repeat (5) @(posedge clk);

    // EVENT STILL HIGH AT THE MASK RELEASE: the reset is repeated under the mask
    delay = 4'd1;
    width = 4'd5;
    pulse_upper(8.0);
    edges_until(RstAmp, 1'b1, 40, count);
    edges_until(RstAmp, 1'b0, 40, count);
    cmp_upper = 1'b1;
    edges_until(RstShaper, 1'b0, 40, count);
    edges_until(RstAmp, 1'b1, 8, count);
    check("late event: reset repeated", rst_amp, 1'b1);
    check("late event: mask held", mask, 1'b1);
    cmp_upper = 1'b0;
    edges_until(Mask, 1'b0, 40, count);
    check("late event: mask released after the repeat", mask, 1'b0);
    repeat (5) @(posedge clk);

    // WIDTH 0: time-invariant mode, nothing is ever asserted
    width = 4'd0;
    fork
      pulse_upper(40.0);
      check_idle_clock("width 0", 12);
    join
    repeat (20) begin
      @(posedge clk);
      #0.1;
      check("width 0: rst_amp", rst_amp, 1'b0);
      check("width 0: mask", mask, 1'b0);
    end

    // RE-ARM: the next event after a completed sequence is accepted
    width = 4'd5;
    repeat (5) @(posedge clk);
    fork
      pulse_upper(8.0);
      check_sequence("event after re-arm");
    join
    repeat (5) @(posedge clk);

    // RESET DURING A SEQUENCE
    // rst_n clears the outputs at once, without a clock edge, and the next
    // event after the release runs a full sequence.
    pulse_upper(8.0);
    edges_until(RstAmp, 1'b1, 40, count);
    repeat (2) @(posedge clk);
    #1.1 rst_n = 1'b0;
    #0.1 check("reset in Clearing: rst_amp", rst_amp, 1'b0);
    check("reset in Clearing: rst_shaper", rst_shaper, 1'b0);
    check("reset in Clearing: mask", mask, 1'b0);
    repeat (3) @(posedge clk);
    #1.7 rst_n = 1'b1;
    repeat (6) @(posedge clk);
    check_idle_clock("armed after reset", 10);
    fork
      pulse_upper(8.0);
      check_sequence("event after reset");
    join

    checks++;
    if (wrapper_mismatches != 0) failures++;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $display("sequencer: %0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
