// Typed test input: the enable is a flop clocked by start, not by clk
module seq (clk, start, gclk);
 input clk;
 input start;
 output gclk;
 wire flag;
 t_dff flag_reg (.CLK(start), .D(clk), .RESET_B(clk), .Q(flag));
 t_lgcp clock_gate (.CLK(clk), .GATE(flag), .GCLK(gclk));
endmodule
