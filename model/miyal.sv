// =============================================================================
// miyal.sv: real-number model of the Miyal channel
// =============================================================================
// One channel: the shutter window from the G-line edge times, both pixels'
// photodiode and storage node, the storage reset, the follower onto col and
// the auto-zeroed CDS amplifier. Event-driven: every input edge and every
// switch edge at the far row advances the charge state to its time and
// recomputes col, vout, vsn0 and vsn1.
//
// Equations (pixel i; q_pd: excess charge on pd, q_sn: charge drawn from C1
// by the light in this window; the storage level falls by q_sn/C1):
//   M1 on,  M2 off:  q_pd(t) = q_pd(t0) exp(-(t - t0)/tau1),  tau1 = R1 Cd
//   M1 off, M2 off:  q_pd held
//   M1 off, M2 on:   q_sn(t) = Q C1/(C1+Cd) + (q_sn(t0) - Q C1/(C1+Cd)) exp(-(t - t0)/tau2)
//                    Q = q_pd + q_sn,  tau2 = R2 C1 Cd/(C1+Cd)
//   M1 on,  M2 on:   pd and sn drain to the reset line (drn fell before shut rose)
//   a light step dq on pd adds dq to q_pd (a 20 ps pulse, short against tau1)
//   M1 off:          its channel charge lands on pd, q_pd += -ped_win (C1+Cd), and
//                    M2 shares it like light: a dark window lifts the store by ped_win
//   M2 off:          vsn = vsn(open) - q_sn/C1 - ped_sig (q_sn/C1 + ped_win): M2's
//                    closing kick falls as the stored signal grows
//   held (M2, MR off): dvsn/dt = droop0 + droop1 (vsn - vsn_rst)
//   MR on:           vsn = vrst; on release vsn = vsn_rst = vrst + ped_mr
//   bias_en rises:   every held store moves by kick0 + kick1 (vsn - vsn_rst)
//   col:             vcol_rst + fol_gain (vsn - vsn_rst) + fol_bow (vsn - vsn_rst)^2
//                    of the highest selected storage node (bias on); vrst (bias off)
//   CDS:             out = vref + vos - (cs/cf) (vcol - vcol_sig), vcol_sig held at
//                    az's fall, vcol held at smp's fall (the reset sample)
// G-line edges: drn rising turns M1 off after t_m1_off and M2 on after
// t_m2_on; shut rising turns M2 off after t_m2_off; drn falling turns M1 on
// after t_m1_on. A command window (shut's rise less drn's) shorter than
// win_full opens M2 only partly, and none below win_min: the taper swallows
// it. The swallow is decided at M2's opening, so win_full must not exceed
// t_m2_on.
//
// Parameters are reals with typical defaults, each overridable at time 0 by
// a plusarg of its name (+c1=1.2e-13). Noise is off unless +noise=1: then
// kT/C1 lands on the storage node at each of its two samples (M2's close
// and MR's release) and the read noise noise_read (rms at the storage node)
// on each reset sample, from a generator seeded by +seed (default 1).
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module miyal_model (
  input  logic       drn, shut,        // shutter commands: drn rising opens the window (M1 off, M2 on), shut rising closes it (M2 off); drn falling drains pd again
  input  logic       bias_en, az, smp, // sequencer controls as in the architecture (1 = active)
  input  logic [1:0] prst_n, rsel_n,   // per pixel, active low
  input  real        q0, q1,           // light: total charge delivered so far to pd0 / pd1, in coulombs; each step is a 20 ps light pulse at that instant
  output real        vout,             // CDS output, V
  output real        vsn0, vsn1        // storage nodes, V
);

  // ---- parameters --------------------------------------------------------------
  // Defaults at tt (3.3 V, 27 C) from the model bench, `signoff sim
  // signoff/miyal.toml model --corner tt` on commit 86ae924 (its
  // model_params.txt), unless a line names another source.
  real vrst     = 3.05;       // V, reset line, vdd - 0.25
  real ped_mr   = 16.52e-3;   // V, MR's pedestal: storage level after a reset less vrst
  real ped_win  = 38.48e-3;   // V, storage change over a dark window, the cds bench's G-line edges
  real ped_sig  = 36.40e-3;   // V/V, extra stored drop per volt of signal: M2's closing kick falls with it
  real c1       = 117.81e-15; // F, storage node with M2 off (caps.sp)
  real cd       = 84.37e-15;  // F, photodiode as M2 shares it (caps.sp, share less storage)
  // large-signal: a full-scale pulse's drain through M1 and share through M2,
  // half time over ln 2 (201 ps and 182 ps), on the driver and column
  real r1       = 2379.9;     // ohm, tau1/cd
  real r2       = 3696.8;     // ohm, tau2 (c1 + cd)/(c1 cd)
  // switch edges from the start of the command's edge; t_m2_on and t_m1_on
  // where the far-row G line crosses M1's threshold level, t_m1_off and
  // t_m2_off moved from theirs (613.9 and 620.5 ps) until the model's half
  // points are the transistors' (the bench's own sweep)
  real t_m1_off = 544.2e-12;  // s
  real t_m2_on  = 634.8e-12;  // s
  real t_m2_off = 577.7e-12;  // s
  real t_m1_on  = 781.0e-12;  // s
  // short windows: G2's lowest far-row level reaches M1's threshold level at
  // a 0.226 ns command and 10 % of vdd at 0.409 ns; the model opens M2 in
  // proportion between the two
  real win_min  = 225.7e-12;  // s
  real win_full = 409.1e-12;  // s
  real droop0   = -7.833;     // V/s, held store at the reset level
  real droop1   = -0.9213;    // 1/s, change of the drift per volt of storage level
  real kick0    = -23.40e-3;  // V, storage move at the read-out's start, at the reset level
  real kick1    = 7.778e-3;   // V/V, its change per volt of storage level
  real vcol_rst = 1.81732;    // V, col with the reset level selected
  real fol_gain = 0.85553;    // V/V, follower gain at the reset level
  real fol_bow  = 9.270e-3;   // 1/V, body-effect bow
  real col_floor = 0.4;       // V, col with the sink on and no row selected (a guess: not simulated)
  real vref     = 2.0;        // V, CDS reference
  real vos      = -7.02e-3;   // V, CDS offset (auto-zero injection, ota), from the dark level
  real cs       = 1.25e-12;   // F, design value (ip/cds.spice)
  real cf       = 1.00e-12;   // F, design value (ip/cds.spice)
  real temp_k   = 300.15;     // K, for kT/C
  real noise_read = 0.2718e-3; // V rms at the storage node, read chain with vref and IREF, estimated from .noise
  integer noise = 0;          // 1 adds the noise terms
  integer seed  = 1;

  // ---- state ---------------------------------------------------------------------
  logic m1_on = 1'b1;              // both switches are shared by the pixel pair
  logic m2_on = 1'b0;
  real  depth = 1.0;               // M2's opening in this window, 0 to 1
  real  t_drn_rise = -1.0;         // s
  real  t_shut_rise = -1.0;        // s
  real  t_state [2];               // s, time up to which each pixel's state is advanced
  real  q_pd [2];                  // C
  real  q_sn [2];                  // C
  real  v_sn [2];                  // V, storage level without the window's q_sn
  real  v_ktc [2];                 // V, kT/C of the storage node's last sample (noise on)
  real  q_last [2];                // C, light inputs seen so far
  real  vcol_sig = 0.0;            // V, held at az's fall
  real  vcol_rsm = 0.0;            // V, held at smp's fall
  logic sampled = 1'b0;            // a reset sample is held

  localparam real K_BOLTZMANN = 1.380649e-23;

  initial begin
    void'($value$plusargs("vrst=%g", vrst));
    void'($value$plusargs("ped_mr=%g", ped_mr));
    void'($value$plusargs("ped_win=%g", ped_win));
    void'($value$plusargs("ped_sig=%g", ped_sig));
    void'($value$plusargs("c1=%g", c1));
    void'($value$plusargs("cd=%g", cd));
    void'($value$plusargs("r1=%g", r1));
    void'($value$plusargs("r2=%g", r2));
    void'($value$plusargs("t_m1_off=%g", t_m1_off));
    void'($value$plusargs("t_m2_on=%g", t_m2_on));
    void'($value$plusargs("t_m2_off=%g", t_m2_off));
    void'($value$plusargs("t_m1_on=%g", t_m1_on));
    void'($value$plusargs("win_min=%g", win_min));
    void'($value$plusargs("win_full=%g", win_full));
    void'($value$plusargs("droop0=%g", droop0));
    void'($value$plusargs("droop1=%g", droop1));
    void'($value$plusargs("kick0=%g", kick0));
    void'($value$plusargs("kick1=%g", kick1));
    void'($value$plusargs("vcol_rst=%g", vcol_rst));
    void'($value$plusargs("fol_gain=%g", fol_gain));
    void'($value$plusargs("fol_bow=%g", fol_bow));
    void'($value$plusargs("col_floor=%g", col_floor));
    void'($value$plusargs("vref=%g", vref));
    void'($value$plusargs("vos=%g", vos));
    void'($value$plusargs("cs=%g", cs));
    void'($value$plusargs("cf=%g", cf));
    void'($value$plusargs("temp_k=%g", temp_k));
    void'($value$plusargs("noise_read=%g", noise_read));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("seed=%d", seed));
    for (int i = 0; i < 2; i++) begin
      t_state[i] = 0.0;
      q_pd[i]    = 0.0;
      q_sn[i]    = 0.0;
      v_sn[i]    = vrst;
      v_ktc[i]   = 0.0;
      q_last[i]  = 0.0;
    end
    vout = 0.0;
    vsn0 = vrst;
    vsn1 = vrst;
  end

  // ---- derived quantities ----------------------------------------------------------
  function automatic real vsn_rst();
    return vrst + ped_mr;
  endfunction

  function automatic real tau1();
    return r1 * cd;
  endfunction

  function automatic real tau2();
    return r2 * c1 * cd / (c1 + cd);
  endfunction

  function automatic real follower(input real v);
    real u;
    u = v - vsn_rst();
    return vcol_rst + fol_gain * u + fol_bow * u * u;
  endfunction

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  // Gaussian from the seeded generator (Box-Muller)
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Advance pixel i's charges and held level from t_state to now.
  task automatic advance(input int i);
    real dt, qtot, qeq;
    dt = now_s() - t_state[i];
    if (dt > 0.0) begin
      if (m1_on && !m2_on) begin
        q_pd[i] = q_pd[i] * $exp(-dt / tau1());
      end else if (!m1_on && m2_on) begin
        qtot    = q_pd[i] + q_sn[i];
        qeq     = qtot * c1 / (c1 + cd);
        q_sn[i] = qeq + (q_sn[i] - qeq) * $exp(-dt * depth / tau2());
        q_pd[i] = qtot - q_sn[i];
      end else if (m1_on && m2_on) begin
        q_pd[i]  = 0.0;
        q_sn[i]  = 0.0;
        v_sn[i]  = vrst;
        v_ktc[i] = 0.0;
      end
      if (!m2_on && prst_n[i])
        v_sn[i] = v_sn[i] + (droop0 + droop1 * (v_sn[i] - vsn_rst())) * dt;
      t_state[i] = now_s();
    end
  endtask

  task automatic advance_all();
    advance(0);
    advance(1);
  endtask

  function automatic real storage(input int i);
    return v_sn[i] + v_ktc[i] - q_sn[i] / c1;
  endfunction

  // col: the highest selected follower pulls it up against the sink; with
  // the bias off the sink's clamp parks col at the reset line
  function automatic real col_now();
    real vcol;
    logic any;
    any  = 1'b0;
    vcol = col_floor;
    for (int i = 0; i < 2; i++)
      if (!rsel_n[i] && (!any || follower(storage(i)) > vcol)) begin
        vcol = follower(storage(i));
        any  = 1'b1;
      end
    return bias_en ? vcol : vrst;
  endfunction

  // vsn0, vsn1 and the CDS output from the present state
  task automatic update();
    real vcol;
    vsn0 = storage(0);
    vsn1 = storage(1);
    vcol = col_now();
    if (!bias_en)
      vout = 0.0;                  // the ota's power-down clamp holds out at vss
    else if (az)
      vout = vref + vos;           // unity feedback
    else if (smp)
      vout = vref + vos - (cs / cf) * (vcol - vcol_sig);
    else if (sampled)
      vout = vref + vos - (cs / cf) * (vcol_rsm - vcol_sig);
  endtask


  // ---- light -----------------------------------------------------------------------
  always @(q0) begin
    advance(0);
    q_pd[0]   = q_pd[0] + (q0 - q_last[0]);
    q_last[0] = q0;
    update();
  end

  always @(q1) begin
    advance(1);
    q_pd[1]   = q_pd[1] + (q1 - q_last[1]);
    q_last[1] = q1;
    update();
  end

  // ---- shutter: far-row switch edges ---------------------------------------------
  always @(posedge drn) begin
    t_drn_rise = now_s();
    fork
      begin #(t_m1_off * 1.0e9) m1_turns(1'b0); end
      begin #(t_m2_on  * 1.0e9) m2_opens(); end
    join_none
  end

  always @(negedge drn)
    fork
      begin #(t_m1_on * 1.0e9) m1_turns(1'b1); end
    join_none

  always @(posedge shut) begin
    t_shut_rise = now_s();
    fork
      begin #(t_m2_off * 1.0e9) m2_closes(); end
    join_none
  end

  task automatic m1_turns(input logic on);
    advance_all();
    m1_on = on;
    if (!on)
      for (int i = 0; i < 2; i++)
        q_pd[i] = q_pd[i] - ped_win * (c1 + cd);
    update();
  endtask

  task automatic m2_opens();
    real window;
    advance_all();
    window = (t_shut_rise > t_drn_rise) ? t_shut_rise - t_drn_rise : 1.0;
    depth  = (window - win_min) / (win_full - win_min);
    if (depth > 1.0) depth = 1.0;
    if (depth > 0.0) begin
      m2_on = 1'b1;
      for (int i = 0; i < 2; i++)
        q_sn[i] = 0.0;
    end
    update();
  endtask

  task automatic m2_closes();
    if (m2_on) begin
      advance_all();
      m2_on = 1'b0;
      for (int i = 0; i < 2; i++) begin
        if (prst_n[i]) begin
          v_sn[i] = v_sn[i] - q_sn[i] / c1 - ped_sig * (q_sn[i] / c1 + ped_win);
          // the share with pd and M2's opening leave kT/C1 in all, whatever the
          // armed level held: the sample's noise replaces the arming's
          if (noise != 0)
            v_ktc[i] = $sqrt(K_BOLTZMANN * temp_k / c1) * gauss();
        end
        q_sn[i] = 0.0;                      // pd keeps q_pd until M1 drains it
      end
      update();
    end
  endtask

  // ---- storage reset ----------------------------------------------------------------
  always @(prst_n[0]) storage_reset(0);
  always @(prst_n[1]) storage_reset(1);

  task automatic storage_reset(input int i);
    advance_all();
    if (!prst_n[i]) begin
      v_sn[i]  = vrst;
      v_ktc[i] = 0.0;
      if (m2_on) begin                      // the share with pd drains as well
        q_pd[i] = 0.0;
        q_sn[i] = 0.0;
      end
    end else begin
      v_sn[i] = vsn_rst();
      if (noise != 0)
        v_ktc[i] = $sqrt(K_BOLTZMANN * temp_k / c1) * gauss();
      if (m2_on) begin
        q_pd[i] = 0.0;
        q_sn[i] = 0.0;
      end
    end
    update();
  endtask

  // ---- read-out ------------------------------------------------------------------------
  always @(posedge bias_en) begin
    advance_all();
    for (int i = 0; i < 2; i++)
      if (prst_n[i] && !m2_on)
        v_sn[i] = v_sn[i] + kick0 + kick1 * (v_sn[i] - vsn_rst());
    update();
  end

  always @(negedge bias_en or rsel_n) begin
    advance_all();
    update();
  end

  always @(posedge az) begin
    advance_all();
    sampled = 1'b0;
    update();
  end

  always @(negedge az) begin
    advance_all();
    vcol_sig = col_now();                    // the signal sample
    update();
  end

  always @(posedge smp) begin
    advance_all();
    update();
  end

  always @(negedge smp) begin
    advance_all();
    if (bias_en && !az) begin
      vcol_rsm = col_now();                  // the reset sample
      if (noise != 0)
        vcol_rsm = vcol_rsm + fol_gain * noise_read * gauss();
      sampled  = 1'b1;
    end
    update();
  end

endmodule
