// Gate-level run of the routed sequencer that records its switching for the power report.
`timescale 1ns/1ps
module activity_tb;

  localparam int  Events    = 20;
  localparam real SpacingNs = 1000.0;  // 1 MHz event rate
  localparam real SettleNs  = 200.0;
  localparam real ClearNs   = 2.0;     // rst_shaper to the comparator falling

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_upper = 1'b0;
  logic [3:0] delay = 4'd0;  // pins of the channel benches
  logic [3:0] width = 4'd7;
  wire        rst_amp, rst_shaper, mask;

  sequencer dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .cmp_upper  (cmp_upper),
    .delay      (delay),
    .width      (width),
    .rst_amp    (rst_amp),
    .rst_shaper (rst_shaper),
    .mask       (mask)
  );

  always #2.5 clk = ~clk;

  // COMPARATOR
  // The upper comparator stays high until S2 and S3 clear the shaper.
  always @(posedge rst_shaper) #(ClearNs) cmp_upper = 1'b0;

  int masks = 0;

  always @(posedge mask) masks++;

  // Sub-cycle arrival phase from a fixed seed
  int unsigned seed = 32'd1;

  function automatic real next_phase_ns();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return 5.0 * (seed >> 8) / real'(1 << 24);
  endfunction

  initial begin
    string vcd;
    real   phase_ns;
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "activity_tb: no +vcd=FILE");

    #13.0 rst_n = 1'b1;
    #(SettleNs);

    $dumpfile(vcd);
    $dumpvars(0, dut);
    if ($test$plusargs("events")) begin
      for (int event_index = 0; event_index < Events; event_index++) begin
        phase_ns = next_phase_ns();
        #(phase_ns);
        cmp_upper = 1'b1;
        #(SpacingNs - phase_ns);
      end
    end else begin
      #(Events * SpacingNs);
    end
    $dumpoff;

    if ($test$plusargs("events") && masks != Events)
      $fatal(1, "activity_tb: %0d masks for %0d events", masks, Events);
    if (!$test$plusargs("events") && masks != 0)
      $fatal(1, "activity_tb: %0d masks while idle", masks);
    $display("activity_tb: %0d masks in %0.1f us", masks, Events * SpacingNs * 1.0e-3);
    $finish;
  end

endmodule
