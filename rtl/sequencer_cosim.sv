// Sequencer with its ports packed into one input and one output vector for d_cosim.
module sequencer_cosim #(
  parameter int ShaperLag = 3,
  parameter int MaskHold  = 3
) (
  input  logic [10:0] din,    // {width, delay, cmp_upper, rst_n, clk}
  output logic [2:0]  dout    // {mask, rst_shaper, rst_amp}
);

  sequencer #(
    .ShaperLag (ShaperLag),
    .MaskHold  (MaskHold)
  ) core (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .cmp_upper  (din[2]),
    .delay      (din[6:3]),
    .width      (din[10:7]),
    .rst_amp    (dout[0]),
    .rst_shaper (dout[1]),
    .mask       (dout[2])
  );

endmodule
