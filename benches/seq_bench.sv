// =============================================================================
// seq_bench.sv: the sequencer with the chip's stoppable clock source
// =============================================================================
// Bench-side, not IP: the top module that the channel benches run in d_cosim,
// rtl/seq.sv and the clock source of benches/clock_source.sv. The clock leaves
// the simulator as clk_src and comes back as clk through the bench's 50 ohm,
// so the sequencer sees a real edge.
`timescale 1ns/1ps

module seq_bench #(
  parameter real RESTART_NS = 40.0,   // clk_req rise to the first rising clock edge
  parameter real PERIOD_NS  = 20.0    // 50 MHz
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       hold,
  input  logic [7:0] bias_clks,
  output logic       clk_src,
  output logic       bias_en,
  output logic       az,
  output logic       smp,
  output logic [1:0] prst_n,
  output logic [1:0] rsel_n,
  output logic       valid,
  output logic       busy,
  output logic       clk_req
);

  seq dut (.*);

  clock_source #(.RESTART_NS(RESTART_NS), .PERIOD_NS(PERIOD_NS)) source (
    .clk_req(clk_req), .clk_src(clk_src));

endmodule
