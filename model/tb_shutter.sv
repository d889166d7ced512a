// =============================================================================
// tb_shutter.sv: the model's shutter response, a 20 ps pulse swept over the window
// =============================================================================
// Frames as in benches/shutter_sweep.inc: both pixels armed (prst_n low for
// 60 ns), drn rising, shut rising +window later, drn falling 1.2 ns after
// shut rises, shut falling 1 ns later, and the storage nodes read 5 ns after
// drn falls, with the bias off and both rows selected. One frame a point:
//   dark          no light                                   -> "dark VSN0 VSN1"
//   held_dark     a window of +held_window, no light         -> "held_dark ..."
//   held          the same, light +held_light after drn's rise -> "held ..."
//   point k       light at drn's rise + tp_first + k tp_step -> "point TP VSN0 VSN1"
// The held-open reference closes through the same shut edge as the sweep.
// Plusargs: +window, +held_window, +held_light, +tp_first, +tp_step (s),
// +charge (C on each pd), +points; the model's own plusargs pass through.
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module model_shutter_tb;

  logic       drn = 1'b0;
  logic       shut = 1'b0;
  logic       bias_en = 1'b0;
  logic       az = 1'b0;
  logic       smp = 1'b0;
  logic [1:0] prst_n = 2'b11;
  logic [1:0] rsel_n = 2'b00;
  real        q0 = 0.0;
  real        q1 = 0.0;
  real        vout, vsn0, vsn1;

  miyal_model u_model (.*);

  real    window   = 0.7e-9;
  real    held_window = 3.0e-9;
  real    held_light  = 1.0e-9;
  real    charge   = 182.0e-15;
  real    tp_first = -1.0e-9;
  real    tp_step  = 10.0e-12;
  integer points   = 200;

  // One frame: arm, then drn rises 5 ns into the frame's exposure, shut
  // open_s later; the light lands light_s after drn's rise (or none), so a
  // pulse down to 5 ns before the opening stays inside the frame.
  task automatic frame(input real open_s, input logic lit, input real light_s,
                       output real sn0, output real sn1);
    #20 prst_n = 2'b00;
    #60 prst_n = 2'b11;
    #100;
    fork
      begin
        #5.0 drn = 1'b1;
      end
      if (lit) begin
        #(5.0 + light_s * 1.0e9);
        q0 = q0 + charge;
        q1 = q1 + charge;
      end
      begin
        #(5.0 + open_s * 1.0e9) shut = 1'b1;
        #1.2 drn = 1'b0;
        #1.0 shut = 1'b0;
      end
    join
    #5.0;
    sn0 = vsn0;
    sn1 = vsn1;
  endtask

  initial begin
    real sn0, sn1;
    void'($value$plusargs("window=%g", window));
    void'($value$plusargs("held_window=%g", held_window));
    void'($value$plusargs("held_light=%g", held_light));
    void'($value$plusargs("charge=%g", charge));
    void'($value$plusargs("tp_first=%g", tp_first));
    void'($value$plusargs("tp_step=%g", tp_step));
    void'($value$plusargs("points=%d", points));
    frame(window, 1'b0, 0.0, sn0, sn1);
    $display("dark %.9e %.9e", sn0, sn1);
    frame(held_window, 1'b0, 0.0, sn0, sn1);
    $display("held_dark %.9e %.9e", sn0, sn1);
    frame(held_window, 1'b1, held_light, sn0, sn1);
    $display("held %.9e %.9e", sn0, sn1);
    for (int k = 0; k < points; k++) begin
      frame(window, 1'b1, tp_first + k * tp_step, sn0, sn1);
      $display("point %.6e %.9e %.9e", tp_first + k * tp_step, sn0, sn1);
    end
    $finish;
  end

endmodule
