// Typed test input: no clock gate
module seq (clk, start, q);
 input clk;
 input start;
 output q;
 t_dff run_reg (.CLK(clk), .D(start), .RESET_B(start), .Q(q));
endmodule
