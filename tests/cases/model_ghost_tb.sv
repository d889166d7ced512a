// =============================================================================
// model_ghost_tb.sv: a frame after an exposure during read-out, in the model
// =============================================================================
// The real sequencer reads three frames of the model. Frame 1 is exposed dark
// as usual, and a second window with light on both pixels opens during its
// read-out, after pixel 0's reset sample: pixel 0 stores that light, and
// pixel 1's reset read clears its own. The frame ends in ARM. Frames 2 and 3
// are exposed dark. Prints:
//   stored VSN0         pixel 0's level just after the stray window closed
//   armed VSN0          pixel 0's level after frame 1's arming
//   frame N VOUT0 VOUT1 each frame's outputs at the two valids
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module model_ghost_tb;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       hold = 1'b0;
  logic [7:0] bias_clks = 8'd10;
  logic       bias_en, az, smp, valid, busy, clk_req;
  logic [1:0] prst_n, rsel_n;
  logic       drn = 1'b0;
  logic       shut = 1'b0;
  real        q0 = 0.0;
  real        q1 = 0.0;
  real        vout, vsn0, vsn1;

  seq u_seq (.*);

  miyal_model u_model (
    .drn(drn), .shut(shut), .bias_en(bias_en), .az(az), .smp(smp),
    .prst_n(prst_n), .rsel_n(rsel_n), .q0(q0), .q1(q1),
    .vout(vout), .vsn0(vsn0), .vsn1(vsn1));

  always #10 clk = ~clk;

  task automatic window(input real charge);
    drn = 1'b1;
    #2 q0 = q0 + charge;
    q1 = q1 + charge;
    #8 shut = 1'b1;
    #2 drn = 1'b0;
    #1 shut = 1'b0;
  endtask

  task automatic frame(input int n, input logic stray, input logic wait_arm);
    real out0, out1;
    if (wait_arm)
      @(negedge busy);
    #100 window(0.0);
    #1000 start = 1'b1;
    #60 start = 1'b0;
    @(posedge valid);
    out0 = vout;
    if (stray) begin
      #30 window(100.0e-15);
      #5 $display("stored %.9e", vsn0);
    end
    @(posedge valid);
    out1 = vout;
    $display("frame %0d %.9e %.9e", n, out0, out1);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    frame(1, 1'b1, 1'b1);
    @(negedge busy);
    #1 $display("armed %.9e", vsn0);
    frame(2, 1'b0, 1'b0);
    frame(3, 1'b0, 1'b1);
    $finish;
  end

endmodule
