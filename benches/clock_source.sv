// =============================================================================
// clock_source.sv: the chip's stoppable clock source, for the benches
// =============================================================================
// Bench-side, not IP. It stands for the chip's oscillator: it stops while
// clk_req is low and restarts RESTART_NS after clk_req rises, always with
// whole periods: a period begins only while clk_req is high, and one that has
// begun ends low.
`timescale 1ns/1ps

module clock_source #(
  parameter real RESTART_NS = 40.0,   // clk_req rise to the first rising clock edge
  parameter real PERIOD_NS  = 20.0    // 50 MHz
) (
  input  logic clk_req,
  output logic clk_src
);

  initial clk_src = 1'b0;

  always begin
    wait (clk_req === 1'b1);
    #(RESTART_NS);
    while (clk_req === 1'b1) begin
      clk_src = 1'b1;
      #(PERIOD_NS / 2.0);
      clk_src = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

endmodule
