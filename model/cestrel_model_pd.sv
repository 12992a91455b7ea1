`timescale 1ps/1fs
// Phase detector: samples the level of ckd after its aperture, holds it in a half-cycle latch and retimes it on the falling CKDIV edge.
module cestrel_model_pd (
  input  logic ck_ref,          // reference branch of ck0
  input  logic ckd,             // master line output
  input  logic ckdiv,
  input  real  drift,
  input  int   stuck,           // -1 free, 0 or 1 holds every decision at that level
  input  real  fine_from,       // FINE line, for the settling check
  input  real  fine_to,
  input  real  fine_since_ps,
  output logic late
);

  import cestrel_model_params::*;

  localparam int  HISTORY = 8;
  localparam real QUARTER_STEP = 0.25;

  // CKD EDGE HISTORY
  real  edge_ps [HISTORY];
  logic edge_level [HISTORY];
  int   newest = 0;

  initial
    for (int i = 0; i < HISTORY; i++) begin
      edge_ps[i]    = -1.0e15;
      edge_level[i] = 1'b0;
    end

  always @(ckd) begin
    newest = (newest + 1) % HISTORY;
    edge_ps[newest]    = $realtime;
    edge_level[newest] = ckd;
  end

  // SETTLING OF THE FINE LINE
  // A decision sampled one rising CKDIV edge after a one-code step, or three
  // after a larger one, must see FINE within a quarter step of its final level.
  int  rising_edges = 0;
  int  step_edge = 0;
  real step_size = 0.0;
  real since_seen_ps = 0.0;

  always @(posedge ckdiv) rising_edges++;

  always @(fine_since_ps or fine_to) begin
    if (fine_since_ps != since_seen_ps) begin
      step_edge     = rising_edges;
      step_size     = fine_to - fine_from;
      since_seen_ps = fine_since_ps;
    end
  end

  function automatic bit settled(input real at_ps);
    real error;
    error = (fine_from - fine_to) * $exp(-(at_ps - fine_since_ps) / dac_tau_ps);
    if (error < 0.0) error = -error;
    return error <= QUARTER_STEP;
  endfunction

  function automatic bit settling_due;
    real size;
    size = step_size < 0.0 ? -step_size : step_size;
    return rising_edges - step_edge >= (size <= 1.0 ? 1 : 3);
  endfunction

  // DECISION
  // The level of ckd at t_ref + aperture + noise, random when a ckd transition
  // lies within half the metastability window of that instant.
  task automatic level_at(input real at_ps, output logic level, output bit metastable);
    real distance;
    real latest;
    level = 1'b0;
    latest = -1.0e15;
    metastable = 1'b0;
    for (int i = 0; i < HISTORY; i++) begin
      distance = edge_ps[i] - at_ps;
      if (distance < 0.0) distance = -distance;
      if (distance < 0.5 * pd_window_ps) metastable = 1'b1;
      if (edge_ps[i] <= at_ps && edge_ps[i] > latest) begin
        latest = edge_ps[i];
        level  = edge_level[i];
      end
    end
  endtask

  logic q = 1'b0;
  logic dec = 1'b0;

  task automatic decide(input real ref_ps);
    real  sample_ps;
    real  ready_ps;
    logic level;
    bit   metastable;

    sample_ps = ref_ps + (replica_ps + pd_offset_ps) * (1.0 + drift)
              + sigma_ps * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    if (sample_ps + 0.5 * pd_window_ps > $realtime) #(sample_ps + 0.5 * pd_window_ps - $realtime);

    level_at(sample_ps, level, metastable);
    if (metastable) level = 1'($dist_uniform(noise_seed, 0, 1));
    if (stuck == 0 || stuck == 1) level = 1'(stuck);

    if (settling_due() && !settled(sample_ps))
      violation($sformatf("pd: decision at %0.3f ps samples FINE %0.3f steps from its level",
                          sample_ps, (fine_from - fine_to) * $exp(-(sample_ps - fine_since_ps) / dac_tau_ps)));

    ready_ps = ref_ps + pd_resolve_ps * (1.0 + drift);
    if (ready_ps > $realtime) #(ready_ps - $realtime);
    q = level;
  endtask

  // Each decision runs in its own thread, since the next edge can arrive
  // before the previous decision has resolved.
  always @(posedge ck_ref)
    fork
      decide($realtime);
    join_none

  // HALF-CYCLE LATCH AND RETIMING FLOP
  always @(ck_ref or q) if (ck_ref === 1'b0) dec = q;

  initial late = 1'b0;

  always @(negedge ckdiv) late <= dec;

endmodule
