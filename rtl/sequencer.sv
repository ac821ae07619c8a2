// Reset sequencer that clears the charge amplifier and shaper after the upper crossing.
// A charge that arrives as S2 and S3 open reaches the lower threshold up to
// 13.7 ns later at ss_1v08_m40, so a hold of 2 cycles lets a partly cleared
// charge through as a pair of valid width. The hold is therefore 3.
module sequencer #(
  parameter int ShaperLag = 3,  // S1 opens this many cycles before S2 and S3
  parameter int MaskHold  = 3   // mask held this many cycles after S2 and S3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_upper,   // raw upper comparator, asynchronous
  input  logic [3:0] delay,
  input  logic [3:0] width,
  output logic       rst_amp,
  output logic       rst_shaper,
  output logic       mask
);

  if (ShaperLag < 1 || ShaperLag > 16 || MaskHold < 1 || MaskHold > 16) begin : parameter_check
    $error("sequencer: ShaperLag and MaskHold must lie in 1 to 16");
  end

  localparam logic [3:0] ShaperCount = 4'(ShaperLag - 1);
  localparam logic [3:0] MaskCount   = 4'(MaskHold - 1);

  typedef enum logic [2:0] {
    Armed,
    Waiting,
    Clearing,
    ShaperLast,
    Holding,
    Rearming
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [1:0] sync;
  logic       upper;
  logic       clock_enable;
  logic       gated_clk;

  // SYNCHRONISER
  // Reset to high, so a comparator must be seen low before the first event.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b11;
    else        sync <= {sync[0], cmp_upper};

  assign upper = sync[1];

  // CLOCK GATE
  // The state is clocked only while it can change. The cell's latch is open
  // while clk is low, so an enable raised by the second stage after one edge
  // already passes the next edge, the one at which the ungated state would
  // have seen the crossing. The clock also runs while rst_n is low, because a
  // simulator that starts with rst_n at 0 sees no negedge and resets the state
  // only on a clock edge (Verilator in d_cosim).
  assign clock_enable = !rst_n || state != Armed || (upper && width != 4'd0);

  sg13g2_lgcp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gated_clk)
  );

  // SEQUENCE
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= Rearming;
      count      <= 4'd0;
      rst_amp    <= 1'b0;
      rst_shaper <= 1'b0;
      mask       <= 1'b0;
    end else begin
      case (state)
        // Delay 0 asserts the reset on the first edge that sees the crossing.
        Armed:
          if (upper && width != 4'd0) begin
            if (delay == 4'd0) begin
              state      <= Clearing;
              count      <= width - 4'd1;
              rst_amp    <= 1'b1;
              rst_shaper <= 1'b1;
              mask       <= 1'b1;
            end else begin
              state <= Waiting;
              count <= delay - 4'd1;
            end
          end

        Waiting:
          if (count == 4'd0) begin
            state      <= Clearing;
            count      <= width - 4'd1;
            rst_amp    <= 1'b1;
            rst_shaper <= 1'b1;
            mask       <= 1'b1;
          end else begin
            count <= count - 4'd1;
          end

        Clearing:
          if (count == 4'd0) begin
            state   <= ShaperLast;
            count   <= ShaperCount;
            rst_amp <= 1'b0;
          end else begin
            count <= count - 4'd1;
          end

        // S2 and S3 stay closed while the CSA settles from the release of S1,
        // so that C1 absorbs its release step instead of the shaper output.
        ShaperLast:
          if (count == 4'd0) begin
            state      <= Holding;
            count      <= MaskCount;
            rst_shaper <= 1'b0;
          end else begin
            count <= count - 4'd1;
          end

        // An event that arrived during the release is still above the upper
        // threshold here. It would never be reset, so the reset is repeated
        // under the same mask.
        Holding:
          if (count != 4'd0) begin
            count <= count - 4'd1;
          end else if (upper && width != 4'd0) begin
            state      <= Clearing;
            count      <= width - 4'd1;
            rst_amp    <= 1'b1;
            rst_shaper <= 1'b1;
          end else begin
            mask <= 1'b0;
            if (upper) state <= Rearming;
            else       state <= Armed;
          end

        Rearming:
          if (!upper) state <= Armed;

        default:
          state <= Rearming;
      endcase
    end
  end

endmodule
