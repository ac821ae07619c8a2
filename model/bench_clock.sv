// 200 MHz bench clock for the model's testbenches, first rising edge at 2 ns as in the fixture.
`timescale 1ns/1ps
module bench_clock (
  output logic clk
);

  initial begin
    clk = 1'b0;
    #2.0;
    forever begin
      clk = 1'b1;
      #2.5;
      clk = 1'b0;
      #2.5;
    end
  end

endmodule
