// Typed test input: the enable is a flop of the gate's clock, inverted
module seq (clk, start, gclk);
 input clk;
 input start;
 output gclk;
 wire run_n;
 wire run;
 wire clknet_a;
 wire clknet_b;
 t_buf clkbuf_a (.A(clk), .X(clknet_a));
 t_buf clkbuf_b (.A(clk), .X(clknet_b));
 t_dff \run$_DFF_  (.CLK(clknet_b), .D(start), .RESET_B(start), .Q(run_n));
 t_inv _1_ (.A(run_n), .Y(run));
 t_lgcp clock_gate (.CLK(clknet_a), .GATE(run), .GCLK(gclk));
endmodule
