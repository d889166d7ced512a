// =============================================================================
// seq_reset_tb.sv: unknown sequencer outputs after reset
// =============================================================================
`timescale 1ns/1ps

module seq_reset_tb;

  localparam int PERIOD_NS    = 20;
  localparam int RESET_CLOCKS = 3;
  localparam int WATCH_CLOCKS = 200;
  localparam int OUTPUTS      = 12;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       hold;
  logic [7:0] bias_clks;
  logic       bias_en, az, smp, valid, busy, clk_req;
  logic [1:0] prst_n, rsel_n;

  seq dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Output bits ever unknown
  logic [OUTPUTS-1:0] unknown = '0;

  function automatic logic [OUTPUTS-1:0] unknown_bits();
    logic [OUTPUTS-1:0] pins;
    pins = {bias_en, az, smp, prst_n, rsel_n, valid, busy, clk_req};
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      unknown_bits[bit_index] = $isunknown(pins[bit_index]);
  endfunction

  // Stimulus
  // Inputs are unknown until reset is asserted, as after power-up.
  initial begin
    rst_n     = 1'bx;
    start     = 1'bx;
    hold      = 1'bx;
    bias_clks = 'x;
    #3;
    rst_n     = 1'b0;
    #1;
    unknown |= unknown_bits();
    start     = 1'b0;
    hold      = 1'b0;
    bias_clks = 8'd10;
    repeat (RESET_CLOCKS) @(negedge clk) unknown |= unknown_bits();
    rst_n = 1'b1;

    fork
      repeat (WATCH_CLOCKS) @(negedge clk) unknown |= unknown_bits();
      begin
        repeat (10) @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (100) @(negedge clk);
        hold = 1'b1;
      end
    join

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
