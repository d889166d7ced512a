// =============================================================================
// seq_tb.sv: self-checking bench of the sequencer around the channel model
// =============================================================================
// The sequencer (rtl/seq.sv, with the kit's clock-gate model) runs from the
// chip's stoppable clock source (benches/seq_bench.sv) and drives the
// real-number channel model (model/miyal.sv). A monitor samples the outputs
// 2 ns after every clock edge and checks each busy run against the frame that
// the architecture's readout table gives; the cases below add their own
// checks. Prints "failures = N" (the logic bench's figure) and one line per
// failure.
`timescale 1ns/1ps

module seq_tb;

  localparam real PERIOD_NS  = 20.0;
  localparam real RESTART_NS = 40.0;
  localparam int  ARM_N = 3, AZ_N = 10, SIG_N = 1, RST_N = 3, RSTSMP_N = 12, HOLD_N = 1;
  localparam int  PIXEL_N = AZ_N + SIG_N + RST_N + RSTSMP_N + HOLD_N;   // 27 clocks
  localparam real Q_SIGNAL = 80e-15;     // about half of full scale on C1 + Cd

  // bias_clks of the three count cases
  function automatic logic [7:0] bias_count(input int k);
    return (k == 0) ? 8'd0 : (k == 1) ? 8'd1 : 8'd255;
  endfunction

  // ---- sequencer, clock source and model ----
  logic       clk, rst_n, start, hold;
  logic [7:0] bias_clks;
  logic       bias_en, az, smp, valid, busy, clk_req;
  logic [1:0] prst_n, rsel_n;
  logic       drn, shut;
  real        q0, q1, vout, vsn0, vsn1;

  seq_bench #(.RESTART_NS(RESTART_NS), .PERIOD_NS(PERIOD_NS)) bench (
    .clk(clk), .rst_n(rst_n), .start(start), .hold(hold), .bias_clks(bias_clks),
    .clk_src(clk), .bias_en(bias_en), .az(az), .smp(smp), .prst_n(prst_n),
    .rsel_n(rsel_n), .valid(valid), .busy(busy), .clk_req(clk_req));

  miyal_model channel (
    .drn(drn), .shut(shut), .bias_en(bias_en), .az(az), .smp(smp),
    .prst_n(prst_n), .rsel_n(rsel_n), .q0(q0), .q1(q1),
    .vout(vout), .vsn0(vsn0), .vsn1(vsn1));

  // ---- failures ----
  int failures = 0;
  string case_name = "power-up";

  task automatic fail(input string what);
    failures++;
    $display("FAIL [%s] at %0t ps: %s", case_name, $time, what);
  endtask

  // ---- expected output vectors ----
  // {bias_en, az, smp, prst_n[1], prst_n[0], rsel_n[1], rsel_n[0], valid, busy}
  typedef logic [8:0] vec_t;
  localparam vec_t V_ARM  = 9'b0_0_0_00_00_0_1;   // bias_en masked in ARM
  localparam vec_t V_BIAS = 9'b1_0_0_11_10_0_1;

  function automatic vec_t pixel_vec(input int p, input bit a, input bit s,
                                     input bit r, input bit v);
    vec_t x;
    x = {1'b1, a, s, 2'b11, (p == 0) ? 2'b10 : 2'b01, v, 1'b1};
    if (r) x[4 + p] = 1'b0;                    // prst_n of pixel p low
    return x;
  endfunction

  // One frame: BIAS, pixel 0, pixel 1, ARM, appended to want.
  vec_t want[$];

  function automatic void frame_vectors(input int nbias);
    for (int i = 0; i < nbias; i++) want.push_back(V_BIAS);
    for (int p = 0; p < 2; p++) begin
      for (int i = 0; i < AZ_N; i++)     want.push_back(pixel_vec(p, 1, 1, 0, 0));
      for (int i = 0; i < SIG_N; i++)    want.push_back(pixel_vec(p, 0, 1, 0, 0));
      for (int i = 0; i < RST_N; i++)    want.push_back(pixel_vec(p, 0, 1, 1, 0));
      for (int i = 0; i < RSTSMP_N; i++) want.push_back(pixel_vec(p, 0, 1, 0, 0));
      for (int i = 0; i < HOLD_N; i++)   want.push_back(pixel_vec(p, 0, 0, 0, 1));
    end
    for (int i = 0; i < ARM_N; i++) want.push_back(V_ARM);
  endfunction

  // ---- monitor ----
  // A busy run is the arming after reset (if reset came before it), then
  // whole frames. frames_seen counts frames that matched.
  vec_t run[$];
  bit   run_after_reset = 1'b1;
  int   frames_seen = 0;
  int   runs_seen = 0;
  vec_t idle_vec;

  function automatic vec_t sample_vec();
    return {bias_en, az, smp, prst_n, rsel_n, valid, busy};
  endfunction

  task automatic judge_run();
    int   nframes, frame_len, start_at;
    string msg;
    frame_len = bias_clks + 2 * PIXEL_N + ARM_N;
    start_at  = run_after_reset ? ARM_N : 0;
    if (run.size() < start_at || (run.size() - start_at) % frame_len != 0) begin
      $sformat(msg, "busy run of %0d clocks is not %0s whole frames of %0d clocks",
               run.size(), run_after_reset ? "an arming and" : "", frame_len);
      fail(msg);
      return;
    end
    nframes = (run.size() - start_at) / frame_len;
    want.delete();
    if (run_after_reset) for (int i = 0; i < ARM_N; i++) want.push_back(V_ARM);
    for (int f = 0; f < nframes; f++) frame_vectors(bias_clks);
    for (int i = 0; i < run.size(); i++) begin
      vec_t mask;
      mask = (want[i] == V_ARM) ? 9'b0_1111_1111 : 9'b1_1111_1111;
      if ((run[i] & mask) !== (want[i] & mask)) begin
        $sformat(msg, "clock %0d of a busy run: outputs %b, expected %b", i, run[i], want[i]);
        fail(msg);
        return;
      end
    end
    frames_seen += nframes;
    runs_seen++;
  endtask

  always @(posedge clk) begin
    #2;
    if (rst_n === 1'b1) begin
      if (busy === 1'b1) begin
        run.push_back(sample_vec());
        if (clk_req !== 1'b1) fail("clk_req low while busy");
      end else if (run.size() > 0) begin
        judge_run();
        run.delete();
        run_after_reset = 1'b0;
      end
    end
  end

  // A reset drops the run in progress; the next run begins with the arming.
  always @(negedge rst_n) begin
    run.delete();
    run_after_reset = 1'b1;
  end

  // Each time the clock request falls, the channel must be idle and armed:
  // no frame, storage resets off, rows selected, bias as hold asks.
  always @(negedge clk_req) begin
    #1;
    if (rst_n === 1'b1) begin
      if (busy !== 1'b0 || az !== 1'b0 || smp !== 1'b0 || valid !== 1'b0 ||
          prst_n !== 2'b11 || rsel_n !== 2'b00)
        fail($sformatf("clock stopped with outputs %b, not idle and armed", sample_vec()));
      if (bias_en !== hold)
        fail($sformatf("clock stopped with bias_en %b and hold %b", bias_en, hold));
    end
  end

  // ---- read-out values of the model ----
  real vread[$];                        // vout at each valid, in order
  always @(posedge valid) begin
    #1;
    vread.push_back(vout);
  end

  // ---- stimulus helpers ----
  task automatic wait_idle(input int max_clocks = 2000);
    // until busy is low and the clock has stopped
    int waited;
    waited = 0;
    while ((busy !== 1'b0 || clk_req !== 1'b0) && waited < max_clocks * 20) begin
      #1;
      waited++;
    end
    if (busy !== 1'b0 || clk_req !== 1'b0) fail("the sequencer never went idle");
    #(3 * PERIOD_NS);
  endtask

  task automatic pulse_start(input real width_ns = 30.0);
    start = 1'b1;
    #(width_ns);
    start = 1'b0;
  endtask

  task automatic expect_frames(input int n_before, input int added, input string what);
    if (frames_seen - n_before !== added)
      fail($sformatf("%s: %0d frames, expected %0d", what, frames_seen - n_before, added));
  endtask

  // Exposure: drn's rise opens the window and shut's rise 0.7 ns later closes
  // it; each switch acts after the model's G-line delay, about 0.5 ns. A light
  // pulse of dq0/dq1 coulombs lands offset_ns after drn's rise, by default at
  // the centre of the model's window, midway between M1's and M2's turn-off.
  task automatic expose(input real dq0, input real dq1, input real offset_ns = 0.87);
    fork
      begin
        drn = 1'b1;
        #0.7;
        shut = 1'b1;
      end
      begin
        #(offset_ns);
        q0 = q0 + dq0;
        q1 = q1 + dq1;
      end
    join
    #10;
    drn = 1'b0;
    #1;
    shut = 1'b0;
    #10;
  endtask

  task automatic frame(input real dq0, input real dq1, output real r0, output real r1);
    int n;
    n = vread.size();
    expose(dq0, dq1);
    pulse_start();
    wait_idle();
    if (vread.size() != n + 2) begin
      fail($sformatf("a frame gave %0d read-outs, not 2", vread.size() - n));
      r0 = 0.0;
      r1 = 0.0;
    end else begin
      r0 = vread[n];
      r1 = vread[n + 1];
    end
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    #(3 * PERIOD_NS + 7.0);
    rst_n = 1'b1;
    wait_idle();
  endtask

  // ---- the cases ----
  real dark0, dark1, r0, r1, s0, s1;
  int  n0;

  initial begin
    rst_n = 1'b0; start = 1'b0; hold = 1'b0; bias_clks = 8'd10;
    drn = 1'b0; shut = 1'b0; q0 = 0.0; q1 = 0.0;
    #33;
    rst_n = 1'b1;

    // Reset release arms both pixels, then the clock stops. The release
    // passes two synchroniser flops, so the storage resets open at the sixth
    // clock edge after rst_n rises: two to synchronise, three of ARM and the
    // edge that leaves it.
    case_name = "reset release";
    begin
      int edges;
      edges = 0;
      fork : count_edges
        forever @(posedge clk) edges++;
        begin
          wait (prst_n === 2'b11);
          disable count_edges;
        end
      join
      if (edges != 6)
        fail($sformatf("storage resets opened at clock edge %0d after reset release, not 6",
                       edges));
    end
    wait_idle();
    if (runs_seen != 1) fail("the arming after reset release was not seen");

    // Clock stopped while idle: a start edge restarts it and begins a frame.
    case_name = "start while stopped";
    n0 = frames_seen;
    frame(0.0, 0.0, dark0, dark1);
    expect_frames(n0, 1, "start with the clock stopped");

    // bias_clks of 0, 1 and 255
    for (int k = 0; k < 3; k++) begin
      case_name = $sformatf("bias_clks %0d", bias_count(k));
      bias_clks = bias_count(k);
      n0 = frames_seen;
      pulse_start();
      wait_idle(4000);
      expect_frames(n0, 1, "one start");
    end
    bias_clks = 8'd10;

    // A start glitch shorter than a clock, with the clock stopped
    case_name = "start glitch";
    n0 = frames_seen;
    pulse_start(2.0);
    wait_idle();
    expect_frames(n0, 1, "a 2 ns start");

    // A start held high begins one frame.
    case_name = "start held high";
    n0 = frames_seen;
    start = 1'b1;
    #(4000);
    start = 1'b0;
    wait_idle();
    expect_frames(n0, 1, "a start held high for 4 us");

    // A start during busy, at every clock of a frame: an edge in the first
    // clock period is ignored; any later edge begins the next frame at once.
    for (int c = 0; c < 10 + 2 * PIXEL_N + ARM_N; c++) begin
      case_name = $sformatf("start at clock %0d of a frame", c);
      n0 = frames_seen;
      fork
        pulse_start();
        begin
          @(posedge busy);
          // busy rises 2 ns before the monitor's sample; place the edge in
          // the middle of clock period c of the frame
          #(c * PERIOD_NS + PERIOD_NS / 2.0);
          pulse_start(5.0);
        end
      join
      wait_idle(4000);
      expect_frames(n0, (c == 0) ? 1 : 2, "start during busy");
    end

    // The first clock period of a frame ends at the next clock edge: an edge
    // 1 ns before it is ignored, an edge 1 ns after it is queued.
    for (int late = 0; late < 2; late++) begin
      case_name = late ? "start just after a frame's first clock period"
                       : "start late in a frame's first clock period";
      n0 = frames_seen;
      fork
        pulse_start();
        begin
          @(posedge busy);             // at the edge that takes the start
          #(late ? PERIOD_NS + 1.0 : PERIOD_NS - 1.0);
          pulse_start(5.0);
        end
      join
      wait_idle(4000);
      expect_frames(n0, late ? 2 : 1, "start 1 ns from the end of the first clock period");
    end

    // A start across reset release: an edge while rst_n is low is ignored;
    // a start held through the release begins nothing; an edge just after
    // the release begins one frame when the arming ends.
    case_name = "start while in reset";
    n0 = frames_seen;
    rst_n = 1'b0;
    #(45);
    pulse_start(10.0);
    #(45);
    rst_n = 1'b1;
    wait_idle();
    expect_frames(n0, 0, "an edge during reset");

    case_name = "start held across reset release";
    n0 = frames_seen;
    rst_n = 1'b0;
    #(45);
    start = 1'b1;
    #(45);
    rst_n = 1'b1;
    #(2000);
    start = 1'b0;
    wait_idle();
    expect_frames(n0, 0, "a start held across the release");

    case_name = "start after reset release";
    n0 = frames_seen;
    rst_n = 1'b0;
    #(45);
    rst_n = 1'b1;
    #(5);
    pulse_start(5.0);
    wait_idle();
    expect_frames(n0, 1, "an edge 5 ns after the release");

    // Reset in mid-frame: the frame stops, the pixels are armed again and the
    // next start reads a whole frame.
    case_name = "reset in mid-frame";
    n0 = frames_seen;
    pulse_start();
    #(1000);
    rst_n = 1'b0;
    #1;
    if (busy !== 1'b0 || prst_n !== 2'b00 || az !== 1'b0 || smp !== 1'b0)
      fail("outputs not at their reset values (storage resets on) during reset");
    #(60);
    rst_n = 1'b1;
    wait_idle();
    expect_frames(n0, 0, "a frame cut by reset");
    pulse_start();
    wait_idle();
    expect_frames(n0, 1, "a frame after the reset");

    // Reset with the clock stopped: clk_req rises with reset, so the
    // release still arms both pixels.
    case_name = "reset with the clock stopped";
    n0 = runs_seen;
    rst_n = 1'b0;
    #1;
    if (clk_req !== 1'b1) fail("clk_req low during reset");
    #(100);
    rst_n = 1'b1;
    wait_idle();
    if (runs_seen != n0 + 1) fail("no arming after a reset with the clock stopped");

    // Hold toggling while idle: the clock restarts, bias_en follows, and the
    // clock stops again (the clk_req check at its fall compares bias_en).
    case_name = "hold while idle";
    hold = 1'b1;
    #1;
    if (clk_req !== 1'b1) fail("a hold change raised no clock request");
    wait_idle();
    hold = 1'b0;
    wait_idle();

    // Hold toggling in a frame: the frame is unchanged (monitor), and bias_en
    // is as hold asks when the clock stops.
    case_name = "hold in a frame";
    n0 = frames_seen;
    pulse_start();
    #(500);
    hold = 1'b1;
    #(300);
    hold = 1'b0;
    #(200);
    hold = 1'b1;
    wait_idle();
    expect_frames(n0, 1, "a frame with hold toggling");
    hold = 1'b0;
    wait_idle();

    // ---- with the model: signal, window and the out-of-order case ----
    case_name = "dark frame";
    frame(0.0, 0.0, dark0, dark1);

    case_name = "in-window exposure";
    frame(Q_SIGNAL, 0.0, s0, s1);
    if ((dark0 - s0) < 0.2 || (dark0 - s0) > 0.9)
      fail($sformatf("pixel 0 read %0.4f V below dark for a half-scale pulse", dark0 - s0));
    if ((dark1 - s1) > 0.001 || (dark1 - s1) < -0.001)
      fail($sformatf("pixel 1, dark, read %0.4f V from dark", dark1 - s1));

    case_name = "pulse after the window";
    frame(0.0, 0.0, r0, r1);   // a dark frame between
    begin
      int n;
      n = vread.size();
      drn = 1'b1;                 // window of 0.7 ns with no light in it
      #0.7;
      shut = 1'b1;
      #3;
      q1 = q1 + Q_SIGNAL;         // 3 ns after closing, drn still high
      #7;
      drn = 1'b0;
      #1;
      shut = 1'b0;
      #10;
      pulse_start();
      wait_idle();
      r1 = vread[n + 1];
      if ((dark1 - r1) > 0.01 * (dark0 - s0) || (dark1 - r1) < -0.01 * (dark0 - s0))
        fail($sformatf("a pulse after the window read %0.4f V", dark1 - r1));
    end

    // L6: an exposure during the read-out may spoil that frame, and must
    // leave no ghost in the next.
    case_name = "exposure during read-out";
    pulse_start();
    @(posedge busy);
    #(700);                        // in pixel 0's read (RSTSMP)
    expose(Q_SIGNAL, Q_SIGNAL);
    #(500);                        // in pixel 1's read (RSTSMP)
    expose(Q_SIGNAL, Q_SIGNAL);
    wait_idle();
    frame(0.0, 0.0, r0, r1);
    if ((r0 - dark0) > 0.001 || (r0 - dark0) < -0.001 ||
        (r1 - dark1) > 0.001 || (r1 - dark1) < -0.001)
      fail($sformatf("ghost after an exposure during read-out: %0.4f V and %0.4f V",
                     r0 - dark0, r1 - dark1));

    // Every frame of the bench was checked by the monitor.
    case_name = "end";
    if (frames_seen < 80) fail($sformatf("only %0d frames seen", frames_seen));
    $display("frames_checked = %0d", frames_seen);
    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that hangs is a failure, not a pass.
  initial begin
    #(2_000_000);
    failures++;
    $display("FAIL: the bench did not end within 2 ms of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
