// =============================================================================
// seq.sv: column readout and wake-up sequencer
// =============================================================================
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
  output logic       busy
);

  // Phase lengths in clocks
  localparam logic [7:0] ARM_CLOCKS    = 8'd3;
  localparam logic [7:0] AZ_CLOCKS     = 8'd10;
  localparam logic [7:0] SIG_CLOCKS    = 8'd1;
  localparam logic [7:0] RST_CLOCKS    = 8'd3;
  localparam logic [7:0] RSTSMP_CLOCKS = 8'd12;
  localparam logic [7:0] HOLD_CLOCKS   = 8'd1;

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

  // Reset synchroniser
  // Assertion is asynchronous, release follows two clock edges, so no flop sees
  // rst_n leave reset close to a clock edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Input synchronisers
  logic [1:0] start_sync;
  logic       start_last;
  logic [1:0] hold_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 2'b00;
      start_last <= 1'b0;
      hold_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
      hold_sync  <= {hold_sync[0], hold};
    end

  assign start_edge = start_sync[1] & ~start_last;

  // Phase sequence
  // Reset leaves remaining at ARM_CLOCKS, not ARM_CLOCKS - 1, because the outputs
  // follow the phase one clock after reset. Every frame ends in ARM too, so both
  // pixels are armed after both reads: an armed level set before the other
  // pixel's read would carry that read's col swing into the next frame. A start
  // edge seen while arming is kept in start_pending and begins the frame when
  // arming ends; an edge during a frame is dropped.
  phase_t     phase,         phase_next;
  logic [7:0] remaining,     remaining_next;
  logic       pixel,         pixel_next;
  logic       start_pending, start_pending_next;
  logic       last_clock;

  assign last_clock = (remaining == 8'd0);

  always_comb begin
    phase_next         = phase;
    remaining_next     = remaining - 8'd1;
    pixel_next         = pixel;
    start_pending_next = start_pending | (start_edge & (phase == ARM));

    case (phase)
      ARM:
        if (last_clock) begin
          phase_next     = IDLE;
          remaining_next = 8'd0;
          if (start_pending_next) begin
            start_pending_next = 1'b0;
            pixel_next         = 1'b0;
            if (bias_clks == 8'd0) begin
              phase_next     = AZ;
              remaining_next = AZ_CLOCKS - 8'd1;
            end else begin
              phase_next     = BIAS;
              remaining_next = bias_clks - 8'd1;
            end
          end
        end

      IDLE: begin
        remaining_next = 8'd0;
        if (start_edge) begin
          pixel_next = 1'b0;
          if (bias_clks == 8'd0) begin
            phase_next     = AZ;
            remaining_next = AZ_CLOCKS - 8'd1;
          end else begin
            phase_next     = BIAS;
            remaining_next = bias_clks - 8'd1;
          end
        end
      end

      BIAS:
        if (last_clock) begin
          phase_next     = AZ;
          remaining_next = AZ_CLOCKS - 8'd1;
        end

      AZ:
        if (last_clock) begin
          phase_next     = SIG;
          remaining_next = SIG_CLOCKS - 8'd1;
        end

      SIG:
        if (last_clock) begin
          phase_next     = RST;
          remaining_next = RST_CLOCKS - 8'd1;
        end

      RST:
        if (last_clock) begin
          phase_next     = RSTSMP;
          remaining_next = RSTSMP_CLOCKS - 8'd1;
        end

      RSTSMP:
        if (last_clock) begin
          phase_next     = HOLD;
          remaining_next = HOLD_CLOCKS - 8'd1;
        end

      HOLD:
        if (last_clock) begin
          if (pixel == 1'b0) begin
            phase_next     = AZ;
            pixel_next     = 1'b1;
            remaining_next = AZ_CLOCKS - 8'd1;
          end else begin
            phase_next     = ARM;
            pixel_next     = 1'b0;
            remaining_next = ARM_CLOCKS - 8'd1;
          end
        end

      default: begin
        phase_next     = IDLE;
        remaining_next = 8'd0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase         <= ARM;
      remaining     <= ARM_CLOCKS;
      pixel         <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      phase         <= phase_next;
      remaining     <= remaining_next;
      pixel         <= pixel_next;
      start_pending <= start_pending_next;
    end

  // Registered outputs
  // Each output is decoded from the next phase and loaded on the same edge as
  // the phase register, so the pins come straight from flops.
  logic       frame_next;
  logic       reading_next;

  assign frame_next   = (phase_next != ARM) && (phase_next != IDLE);
  assign reading_next = frame_next && (phase_next != BIAS);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bias_en <= 1'b0;
      az      <= 1'b0;
      smp     <= 1'b0;
      prst_n  <= 2'b11;
      rsel_n  <= 2'b00;
      valid   <= 1'b0;
      busy    <= 1'b0;
    end else begin
      bias_en   <= frame_next | hold_sync[1];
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
