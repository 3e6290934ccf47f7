// gempix_fe: real-number model of the gempix analog front end, the CSA and the corrected discriminator.

`timescale 1ns / 1ps

module gempix_fe #(
    // CSA (defaults: the bench model's extraction at tt)
    parameter real GAIN         = 6.32e13,   // V/C, charge held on the feedback capacitance to csa_out
    parameter real T_RISE       = 1.57e-9,   // s, each of two lags from IN onto the feedback
    parameter real I_TAIL       = 35.5e-9,   // A, Krummenacher tail: the return saturates at I_TAIL - I_LEAK
    parameter real V_PAIR       = 46.8e-3,   // V, the pair's n kT/q at csa_out
    parameter real T_MIRROR     = 25.9e-9,   // s, the leakage mirror's time constant at its rest current
    parameter real I_LEAK       = 5e-9,      // A, sensor leakage out of IN
    parameter real V_BASE       = 0.468,     // V, csa_out at rest
    parameter real T_SETTLE     = 0.2e-6,    // s, csa_out's approach to V_BASE once the bias is on
    parameter real V_NOISE      = 1.69e-3,   // V rms, noise at csa_out
    parameter real T_NOISE      = 11.8e-9,   // s, correlation time of that noise (the peaking time)
    // discriminator
    parameter real V_STEP       = 6.26e-3,   // V, REF's lift in THR
    parameter real V_CHECK      = 15.6e-3,   // V, REF's drop in CHK
    parameter real V_OFFSET     = 3.91e-3,   // V, mean residual offset after the correction
    parameter real SIGMA_OFFSET = 0.25e-3,   // V rms, residual offset spread, one draw a pixel
    parameter real SIGMA_FROZEN = 0.45e-3,   // V rms, noise frozen on REF, one draw a correction
    parameter real V_HYST       = 4.88e-3,   // V, armed while THR or READY is high
    parameter real T_POLE       = 11.8e-9,   // s, the push-pull node's pole on a rising overdrive
    parameter real T_DELAY_RISE = 12.3e-9,   // s, decision to DCHK's rise
    parameter real T_DELAY_FALL = 13.9e-9,   // s, crossing to DCHK's fall, after a 4 fC pulse
    parameter real T_REF        = 0.28e-6,   // s, reference filter (1 MOhm on REF) in AZ
    parameter real T_BYPASS     = 60e-9,     // s, every control low this long closes the bypass
    parameter real V_WATCH      = 22e-3,     // V, csa_out above REF in AZ that sets the hit watch
    parameter int  SEED         = 1,
    parameter real T_STEP       = 0.1e-9     // s, integration step
) (
    input  logic bias_en,
    input  logic rst,
    input  logic az,
    input  logic azi,
    input  logic chk,
    input  logic thr,
    input  logic ready,
    input  real  i_in,       // A, taken out of IN, positive for a hit
    output logic dout,
    output logic dchk,
    output real  csa_out     // V
);

  localparam real DT = T_STEP;

  // ---- STATE
  real q_in;           // C, hit charge not yet on the feedback
  real q_mid;          // C, the same, past the first lag
  real q_f;            // C, charge on the feedback
  real i_mirror;       // A, the leakage mirror's output into VSSA, out of IN
  real v_rest;         // V, csa_out's approach to V_BASE
  real v_noise;        // V
  real v_ref;          // V, the reference node
  real v_pixel_offset; // V, this pixel's residual offset
  real v_stored;       // V, offset left by the last correction
  real t_quiet;        // s, time every control has been low
  real t_rise_at;      // s, DCHK's rise due, or -1
  real t_fall_at;      // s, DCHK's fall due, or -1
  real v_over;         // V, overdrive through the push-pull node's pole
  logic decision;      // comparator output before its delays
  logic fired;         // delayed decision
  logic watch;         // hit watch latch
  logic gate;          // output gate, takes READY only while DCHK is low
  logic az_q;
  int   seed;

  // unit normal draw from the pixel's own seed
  function real gauss();
    gauss = $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // ---- KRUMMENACHER PAIR
  // K2 (gate on VBL) feeds IN, K1 (gate on csa_out) feeds the mirror; weak inversion splits I_TAIL by
  // exp(v / V_PAIR). At rest K2 - K1 = I_LEAK, so the signal v moves the split from there.
  localparam real SHARE_REST = (1.0 + I_LEAK / I_TAIL) / 2.0;
  localparam real V_REST = V_PAIR * $ln(SHARE_REST / (1.0 - SHARE_REST));
  localparam real I_MIRROR_REST = (I_TAIL - I_LEAK) / 2.0;

  function automatic real i_k2(input real v_signal);
    i_k2 = I_TAIL / (1.0 + $exp(-(v_signal + V_REST) / V_PAIR));
  endfunction

  initial begin
    seed = SEED;
    q_in = 0.0;
    q_mid = 0.0;
    q_f = 0.0;
    i_mirror = I_MIRROR_REST;
    v_rest = 0.0;
    v_noise = 0.0;
    v_ref = 0.0;
    v_pixel_offset = SIGMA_OFFSET * gauss();
    v_stored = V_OFFSET + v_pixel_offset;
    t_quiet = 0.0;
    t_rise_at = -1.0;
    t_fall_at = -1.0;
    v_over = 0.0;
    decision = 1'b0;
    fired = 1'b0;
    watch = 1'b0;
    gate = 1'b0;
    az_q = 1'b0;
    csa_out = 0.0;
    dchk = 1'b0;
    dout = 1'b0;
  end

  always #(DT * 1.0e9) begin : step
    real t, v_signal, i_pair, transfer, passed, v_trip, v_in;
    logic bypass, active;
    t = $realtime * 1.0e-9;

    // ---- CSA
    if (!bias_en) begin
      // OFF: Cf shorted, OUT clamped to VSSA
      q_in = 0.0;
      q_mid = 0.0;
      q_f = 0.0;
      i_mirror = I_MIRROR_REST;
      v_rest = 0.0;
      v_noise = 0.0;
    end else begin
      v_rest = v_rest + (V_BASE - v_rest) * (1.0 - $exp(-DT / T_SETTLE));
      if (rst) begin
        q_in = 0.0;
        q_mid = 0.0;
        q_f = 0.0;
        i_mirror = I_MIRROR_REST;
      end else begin
        // hit, leakage and the pair's return at IN; two lags onto the feedback
        v_signal = GAIN * q_f;
        i_pair = i_k2(v_signal);
        transfer = q_in * (1.0 - $exp(-DT / T_RISE));
        passed = q_mid * (1.0 - $exp(-DT / T_RISE));
        q_in = q_in + (i_in + I_LEAK - i_pair + i_mirror) * DT - transfer;
        q_mid = q_mid + transfer - passed;
        q_f = q_f + passed;
        // KM charges from K1 into a diode: its current moves at a rate in proportion to itself
        i_mirror = i_mirror + (I_TAIL - i_pair - i_mirror) * i_mirror / I_MIRROR_REST * DT / T_MIRROR;
        if (i_mirror < 1e-15) i_mirror = 1e-15;
      end
      if (V_NOISE > 0.0)
        v_noise = v_noise * $exp(-DT / T_NOISE)
                + V_NOISE * $sqrt(1.0 - $exp(-2.0 * DT / T_NOISE)) * gauss();
    end
    csa_out = bias_en ? v_rest + GAIN * q_f + v_noise : 0.0;

    // ---- REFERENCE
    // The bypass joins REF to csa_out once every control has been low for T_BYPASS (OFF, WAIT, GAP).
    if (az || azi || chk || thr || ready) t_quiet = 0.0;
    else t_quiet = t_quiet + DT;
    bypass = !bias_en || t_quiet > T_BYPASS;
    if (bypass) v_ref = csa_out;
    else if (az) v_ref = v_ref + (csa_out - v_ref) * (1.0 - $exp(-DT / T_REF));

    // the correction's residue is fixed when AZ falls
    if (az_q && !az) v_stored = V_OFFSET + v_pixel_offset + SIGMA_FROZEN * gauss();
    az_q = az;

    // ---- HIT WATCH
    if (bypass) watch = 1'b0;
    else if (az && csa_out - v_ref > V_WATCH) watch = 1'b1;

    // ---- COMPARATOR
    // G sits on REF while AZI is high, so the preamplifier decides nothing until AZI falls. The decision
    // sees the overdrive through the push-pull node's pole, so a short pulse near the trip is lost; DCHK
    // follows each change of the decision after its own delay, a rise never cut short by the fall.
    active = bias_en && !azi;
    v_trip = v_ref + v_stored + (thr ? V_STEP : 0.0) - (chk ? V_CHECK : 0.0)
           - ((fired && (thr || ready)) ? V_HYST : 0.0);
    v_in = csa_out;
    v_over = T_POLE > 0.0 ? v_over + (v_in - v_trip - v_over) * (1.0 - $exp(-DT / T_POLE)) : v_in - v_trip;
    if (active && !decision && v_over > 0.0) begin
      decision = 1'b1;
      t_rise_at = t + T_DELAY_RISE;
    end else if (decision && (!active || v_over <= 0.0)) begin
      decision = 1'b0;
      t_fall_at = t + T_DELAY_FALL;
      if (t_rise_at >= 0.0 && t_fall_at < t_rise_at) t_fall_at = t_rise_at;
    end
    if (!active) begin
      fired = 1'b0;
      t_rise_at = -1.0;
      t_fall_at = -1.0;
    end else begin
      if (t_rise_at >= 0.0 && t >= t_rise_at - DT / 2.0) begin
        fired = 1'b1;
        t_rise_at = -1.0;
      end
      if (t_fall_at >= 0.0 && t_rise_at < 0.0 && t >= t_fall_at - DT / 2.0) begin
        fired = 1'b0;
        t_fall_at = -1.0;
      end
    end

    // ---- OUTPUTS
    dchk = fired && !watch;
    if (!dchk) gate = ready;
    dout = dchk && gate;
  end

endmodule
