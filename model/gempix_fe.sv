// gempix_fe: real-number model of the gempix analog front end, the CSA and the corrected discriminator.

`timescale 1ns / 1ps

module gempix_fe #(
    // CSA
    parameter real GAIN         = 6.0e13,    // V/C, charge held on the feedback capacitance to csa_out
    parameter real T_RISE       = 4.0e-9,    // s, transfer of a hit's charge from IN onto the feedback
    parameter real I_TAIL       = 50e-9,     // A, Krummenacher tail: the return saturates at I_TAIL - I_LEAK
    parameter real V_PAIR       = 45e-3,     // V, the pair's n kT/q: small-signal return I_TAIL / (2 V_PAIR)
    parameter real I_LEAK       = 5e-9,      // A, sensor leakage out of IN
    parameter real V_BASE       = 0.45,      // V, csa_out at rest
    parameter real T_SETTLE     = 0.2e-6,    // s, csa_out's approach to V_BASE once the bias is on
    parameter real V_NOISE      = 1.7e-3,    // V rms, noise at csa_out
    parameter real T_NOISE      = 20e-9,     // s, correlation time of that noise
    // discriminator
    parameter real V_STEP       = 12.8e-3,   // V, REF's lift in THR; CHK lowers it by half
    parameter real V_OFFSET     = 1.0e-3,    // V, mean residual offset after the correction
    parameter real SIGMA_OFFSET = 0.25e-3,   // V rms, residual offset spread, one draw a pixel
    parameter real SIGMA_FROZEN = 0.3e-3,    // V rms, noise frozen on REF, one draw a correction
    parameter real V_HYST       = 1.0e-3,    // V, armed while THR or READY is high
    parameter real T_DELAY_RISE = 3.0e-9,    // s, crossing to DCHK's rise
    parameter real T_DELAY_FALL = 3.0e-9,    // s, crossing to DCHK's fall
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
  real q_f;            // C, charge on the feedback
  real v_rest;         // V, csa_out's approach to V_BASE
  real v_noise;        // V
  real v_ref;          // V, the reference node
  real v_pixel_offset; // V, this pixel's residual offset
  real v_stored;       // V, offset left by the last correction
  real t_quiet;        // s, time every control has been low
  real t_change;       // s, last change of the ideal decision
  logic decision;      // ideal comparator output
  logic fired;         // delayed decision
  logic watch;         // hit watch latch
  logic gate;          // output gate, takes READY only while DCHK is low
  logic az_q;
  int   seed;

  // unit normal draw from the pixel's own seed
  function real gauss();
    gauss = $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // Krummenacher return into IN over its value at rest: the pair splits I_TAIL, the mirror copies one side
  function automatic real i_return(input real v_signal);
    real v_leak;
    v_leak = 2.0 * V_PAIR * $atanh(I_LEAK / I_TAIL);
    i_return = I_TAIL * $tanh((v_signal + v_leak) / (2.0 * V_PAIR)) - I_LEAK;
  endfunction

  initial begin
    seed = SEED;
    q_in = 0.0;
    q_f = 0.0;
    v_rest = 0.0;
    v_noise = 0.0;
    v_ref = 0.0;
    v_pixel_offset = SIGMA_OFFSET * gauss();
    v_stored = V_OFFSET + v_pixel_offset;
    t_quiet = 0.0;
    t_change = 0.0;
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
    real t, v_signal, transfer, v_trip, v_in;
    logic bypass, active;
    t = $realtime * 1.0e-9;

    // ---- CSA
    if (!bias_en) begin
      // OFF: Cf shorted, OUT clamped to VSSA
      q_in = 0.0;
      q_f = 0.0;
      v_rest = 0.0;
      v_noise = 0.0;
    end else begin
      v_rest = v_rest + (V_BASE - v_rest) * (1.0 - $exp(-DT / T_SETTLE));
      if (rst) begin
        q_in = 0.0;
        q_f = 0.0;
      end else begin
        v_signal = GAIN * q_f;
        transfer = q_in * (1.0 - $exp(-DT / T_RISE));
        q_in = q_in + (i_in - i_return(v_signal)) * DT - transfer;
        q_f = q_f + transfer;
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
    // G sits on REF while AZI is high, so the preamplifier decides nothing until AZI falls.
    active = bias_en && !azi;
    v_trip = v_ref + v_stored + (thr ? V_STEP : 0.0) - (chk ? V_STEP / 2.0 : 0.0)
           - ((fired && (thr || ready)) ? V_HYST : 0.0);
    v_in = csa_out;
    if (active && (v_in > v_trip) != decision) begin
      decision = !decision;
      t_change = t;
    end else if (!active && decision) begin
      decision = 1'b0;
      t_change = t;
    end
    if (!active) fired = 1'b0;
    else if (fired != decision && t - t_change >= (decision ? T_DELAY_RISE : T_DELAY_FALL) - DT / 2.0)
      fired = decision;

    // ---- OUTPUTS
    dchk = fired && !watch;
    if (!dchk) gate = ready;
    dout = dchk && gate;
  end

endmodule
