// Typed test input: the enable is a gate of an input and a flop
module seq (clk, start, gclk);
 input clk;
 input start;
 output gclk;
 wire run;
 wire clk_req;
 t_dff run_reg (.CLK(clk), .D(start), .RESET_B(start), .Q(run));
 t_nand2 _1_ (.A(run), .B(start), .Y(clk_req));
 t_lgcp clock_gate (.CLK(clk), .GATE(clk_req), .GCLK(gclk));
endmodule
