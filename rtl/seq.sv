// =============================================================================
// seq.sv: column readout and wake-up sequencer
// =============================================================================
// One frame: BIAS (bias_clks), then for pixel 0 and pixel 1 in turn AZ 10,
// SIG 1, RST 3, RSTSMP 12, HOLD 1, then ARM 3 (both pixels reset and left
// armed). The arming after reset release is the same ARM phase.
//
// Clock: clk stops at its source while the channel is idle. clk_req asks for
// it. start is captured by a flop clocked by start itself, so no edge is lost
// while the clock is stopped; a synchronised acknowledge clears that flop.
// The synchronisers and the run flag run on the ungated clock; the phase
// register and the output flops run on gclk, from the kit's clock gate, whose
// enable is the registered run flag.
//
// Start edges (rst_n high; an edge while rst_n is low is ignored):
//   - an edge while busy is low begins a frame;
//   - an edge while busy is high begins the next frame as soon as this one
//     has ended, except an edge in the first clock period of a frame (or of
//     the arming after reset), which the acknowledge clears and is ignored;
//   - edges after rst_n rises begin one frame when the arming after reset
//     ends; several edges within one frame begin one frame.
// A frame's clocks are counts, never times; hold sets bias_en outside frames.
`timescale 1ns/1ps

module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       hold,
  input  logic [7:0] bias_clks,
  output logic       bias_en,
  output logic       az,
  output logic       smp,
  output logic [1:0] prst_n,
  output logic [1:0] rsel_n,
  output logic       valid,
  output logic       busy,
  output logic       clk_req
);

  // Phase lengths in clocks
  localparam logic [7:0] ARM_CLOCKS    = 8'd3;
  localparam logic [7:0] AZ_CLOCKS     = 8'd10;
  localparam logic [7:0] SIG_CLOCKS    = 8'd1;
  localparam logic [7:0] RST_CLOCKS    = 8'd3;
  localparam logic [7:0] RSTSMP_CLOCKS = 8'd12;
  localparam logic [7:0] HOLD_CLOCKS   = 8'd1;

  // Binary phase code: three flops, not eight (each flop leaks in power-down).
  typedef enum logic [2:0] {
    ARM    = 3'd0,
    IDLE   = 3'd1,
    BIAS   = 3'd2,
    AZ     = 3'd3,
    SIG    = 3'd4,
    RST    = 3'd5,
    RSTSMP = 3'd6,
    HOLD   = 3'd7
  } phase_t;

  // ---- reset synchroniser (ungated clock) ----
  // Assertion is asynchronous; release follows two clock edges.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---- start capture ----
  // start_flag is set by a rising edge of start, clock or no clock, and is
  // cleared by start_ack, a flop of the ungated clock, for one clock period
  // after the edge that takes the start.
  logic start_flag;
  logic start_ack;
  logic start_clear_n;

  assign start_clear_n = rst_n & ~start_ack;

  always_ff @(posedge start or negedge start_clear_n)
    if (!start_clear_n) start_flag <= 1'b0;
    else                start_flag <= 1'b1;

  // ---- synchronisers (ungated clock) ----
  logic [1:0] start_sync;
  logic [1:0] hold_sync;
  logic       start_seen;
  logic       hold_now;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 2'b00;
      hold_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], start_flag};
      hold_sync  <= {hold_sync[0], hold};
    end

  assign start_seen = start_sync[1];
  assign hold_now   = hold_sync[1];

  // ---- phase sequence ----
  // fsm_encoding "none": synthesis keeps the binary code (no one-hot recoding).
  (* fsm_encoding = "none" *) phase_t phase;
  phase_t     phase_next;
  logic [7:0] remaining, remaining_next;
  logic       pixel,     pixel_next;
  logic       last_clock;
  logic       take_start;

  // remaining counts the clocks left in the phase, this one included: a phase
  // of N clocks loads N, so bias_clks goes in as it is, with no subtractor.
  assign last_clock = (remaining == 8'd1);

  // A start is taken while idle, or at the end of an ARM phase; at any other
  // time start_flag stays set and waits for the frame's end.
  assign take_start = start_seen &&
                      ((phase == IDLE) || ((phase == ARM) && last_clock));

  always_comb begin
    phase_next     = phase;
    remaining_next = remaining - 8'd1;
    pixel_next     = pixel;

    case (phase)
      ARM:
        if (last_clock) begin
          phase_next     = IDLE;
          remaining_next = 8'd1;
        end

      IDLE:
        remaining_next = 8'd1;

      BIAS:
        if (last_clock) begin
          phase_next     = AZ;
          remaining_next = AZ_CLOCKS;
        end

      AZ:
        if (last_clock) begin
          phase_next     = SIG;
          remaining_next = SIG_CLOCKS;
        end

      SIG:
        if (last_clock) begin
          phase_next     = RST;
          remaining_next = RST_CLOCKS;
        end

      RST:
        if (last_clock) begin
          phase_next     = RSTSMP;
          remaining_next = RSTSMP_CLOCKS;
        end

      RSTSMP:
        if (last_clock) begin
          phase_next     = HOLD;
          remaining_next = HOLD_CLOCKS;
        end

      HOLD:
        if (last_clock) begin
          if (pixel == 1'b0) begin
            phase_next     = AZ;
            pixel_next     = 1'b1;
            remaining_next = AZ_CLOCKS;
          end else begin
            phase_next     = ARM;
            remaining_next = ARM_CLOCKS;
          end
        end

      default: begin
        phase_next     = IDLE;
        remaining_next = 8'd1;
      end
    endcase

    if (take_start) begin
      pixel_next = 1'b0;
      if (bias_clks == 8'd0) begin
        phase_next     = AZ;
        remaining_next = AZ_CLOCKS;
      end else begin
        phase_next     = BIAS;
        remaining_next = bias_clks;
      end
    end
  end

  // ---- run flag and clock request ----
  // run stays high while the phase is not IDLE (ARM included), while a start
  // is in the synchroniser, while hold is crossing, and while bias_en differs
  // from the synchronised hold. rst_n sets it, so the clock runs through
  // reset and the arming after it. clk_req adds the two asynchronous causes:
  // a captured start and a hold input that differs from its synchroniser.
  logic run;
  logic run_next;
  logic frame_next;

  assign frame_next = (phase_next != ARM) && (phase_next != IDLE);

  assign run_next = (phase_next != IDLE) || start_sync[0] || start_seen ||
                    (hold_sync[0] != hold_now) ||
                    ((frame_next | hold_now) != bias_en);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run <= 1'b1;
    else        run <= run_next;

  assign clk_req = start_flag | run | (hold ^ hold_now);

  // ---- acknowledge ----
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_ack <= 1'b0;
    else          start_ack <= take_start;

  // ---- clock gate (kit cell) ----
  logic gclk;

  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(run));

  // ---- phase register (gated clock) ----
  // Reset leaves remaining at ARM_CLOCKS + 1, not ARM_CLOCKS, because the
  // outputs follow the phase one clock after reset.
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      phase     <= ARM;
      remaining <= ARM_CLOCKS + 8'd1;
      pixel     <= 1'b0;
    end else begin
      phase     <= phase_next;
      remaining <= remaining_next;
      pixel     <= pixel_next;
    end

  // ---- registered outputs (gated clock) ----
  // Each output is decoded from the next phase and loaded on the same edge as
  // the phase register, so the pins come straight from flops.
  logic reading_next;

  assign reading_next = frame_next && (phase_next != BIAS);

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      bias_en <= 1'b0;
      az      <= 1'b0;
      smp     <= 1'b0;
      prst_n  <= 2'b11;
      rsel_n  <= 2'b00;
      valid   <= 1'b0;
      busy    <= 1'b0;
    end else begin
      bias_en   <= frame_next | hold_now;
      az        <= (phase_next == AZ);
      smp       <= (phase_next == AZ)  || (phase_next == SIG) ||
                   (phase_next == RST) || (phase_next == RSTSMP);
      prst_n[0] <= ~((phase_next == ARM) ||
                     ((phase_next == RST) && (pixel_next == 1'b0)));
      prst_n[1] <= ~((phase_next == ARM) ||
                     ((phase_next == RST) && (pixel_next == 1'b1)));
      // Both rows stay selected while idle or arming, with the column sink off,
      // so no follower drain floats. A floating drain sinks towards col, and its
      // return to VDD at the next select kicks the storage node through the
      // follower's gate-drain capacitance by a level-dependent 25 mV.
      rsel_n[0] <= ~(!frame_next || (phase_next == BIAS) ||
                     (reading_next && (pixel_next == 1'b0)));
      rsel_n[1] <= ~(!frame_next || (reading_next && (pixel_next == 1'b1)));
      valid     <= (phase_next == HOLD);
      busy      <= (phase_next != IDLE);
    end

endmodule
