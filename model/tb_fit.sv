// =============================================================================
// tb_fit.sv: the model over the stored levels of the cds bench
// =============================================================================
// The real sequencer reads each frame. Each frame repeats the timing of
// benches/cds.sp, whose circuit model/transfer.sp runs, from the arming: M1
// off 100 ns after the arming ends, M2 off 100 ns later, the light 15 ns
// after M1 off, drn falling 10 ns after the close, and the read-out's BIAS
// phase 1 us after the close. The light of frame k
// is the k-th line of the file named by +levels (coulombs on pd1). For each
// frame the bench prints "level K VOUT VSN1", VOUT at pixel 1's valid and
// VSN1 at pixel 1's signal sample (az's fall); first it prints the model's
// C1 and Cd as "param NAME VALUE".
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module model_fit_tb;

  localparam real TCLK_NS = 20.0;
  localparam int  MAX_LEVELS = 256;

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

  always #(TCLK_NS / 2) clk = ~clk;

  real    charge [MAX_LEVELS];
  integer levels = 0;

  task automatic read_levels();
    string  path;
    integer handle, status;
    real    value;
    if (!$value$plusargs("levels=%s", path)) begin
      $display("tb_fit: no +levels file");
      $fatal(1);
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("tb_fit: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(handle) && levels < MAX_LEVELS) begin
      status = $fscanf(handle, "%g\n", value);
      if (status == 1) begin
        charge[levels] = value;
        levels = levels + 1;
      end else if (!$feof(handle)) begin
        $display("tb_fit: garbled line %0d in %s", levels + 1, path);
        $fatal(1);
      end
    end
    $fclose(handle);
    if (levels == 0) begin
      $display("tb_fit: %s holds no levels", path);
      $fatal(1);
    end
  endtask

  // pixel 1's signal sample and output in the frame under way
  real vsn_sig, vout_read;

  task automatic read_pixel1();
    // pixel 0 first: its az fall and valid, then pixel 1's
    @(negedge az);
    @(posedge valid);
    @(negedge az);
    vsn_sig = vsn1;
    @(posedge valid);
    vout_read = vout;
  endtask

  initial begin
    real t_m1_off_ns, t_m2_off_ns, t_m1_on_ns;
    read_levels();
    #1 rst_n = 1'b0;                        // a falling edge, so that the reset acts
    #5 rst_n = 1'b1;
    t_m1_off_ns = u_model.t_m1_off * 1.0e9;
    t_m2_off_ns = u_model.t_m2_off * 1.0e9;
    t_m1_on_ns  = u_model.t_m1_on  * 1.0e9;
    $display("param c1 %.9e", u_model.c1);
    $display("param cd %.9e", u_model.cd);
    for (int k = 0; k < levels; k++) begin
      @(negedge busy);                       // the arming ends on this clock edge
      #(100.0 - t_m1_off_ns)          drn   = 1'b1;
      #(t_m1_off_ns + 15.0)           q1    = q1 + charge[k];
      #(85.0 - t_m2_off_ns)           shut  = 1'b1;
      #(t_m2_off_ns + 10.0 - t_m1_on_ns) drn = 1'b0;
      #1.0                            shut  = 1'b0;
      // BIAS begins on the clock edge 1.2 us after the arming ended
      #(1200.0 - 45.0 - (211.0 - t_m1_on_ns)) start = 1'b1;
      #(3 * TCLK_NS)                  start = 1'b0;
      read_pixel1();
      $display("level %0d %.9e %.9e", k, vout_read, vsn_sig);
    end
    $finish;
  end

endmodule
