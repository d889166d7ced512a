// Typed test input: a statement cut short
module seq (clk, start, gclk);
 input clk;
 t_lgcp clock_gate (.CLK(clk), .GATE(run)
 t_dff run_reg (.CLK(clk), .D(start), .Q(run));
endmodule
