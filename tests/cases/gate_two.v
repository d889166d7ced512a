// Typed test input: two gates, gate_a from a flop of clk, gate_b from start
module seq (clk, start, gclk_a, gclk_b);
 input clk;
 input start;
 output gclk_a;
 output gclk_b;
 wire run;
 t_dff run_reg (.CLK(clk), .D(start), .RESET_B(start), .Q(run));
 t_lgcp gate_a (.CLK(clk), .GATE(run), .GCLK(gclk_a));
 t_lgcp gate_b (.CLK(clk), .GATE(start), .GCLK(gclk_b));
endmodule
