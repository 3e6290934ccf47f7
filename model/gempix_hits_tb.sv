// gempix_hits_tb: hits of a charge sweep on the macro's model, one line a hit with its ToA, ToT and peak.

`timescale 1ns / 1ps

module gempix_hits_tb #(
    parameter real Q_FIRST   = 1e-15,    // C
    parameter real Q_LAST    = 8e-15,    // C
    parameter int  N_CHARGES = 15,
    parameter int  N_REPEAT  = 1,        // hits a charge
    parameter real T_SPACE   = 1.5e-6,   // s, hit to hit
    parameter real T_HIT     = 1e-9,     // s, width of the rectangular hit current
    parameter int  SEED      = 1
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  real  i_in = 0.0;
  logic dout, ready;

  gempix_pixel #(.SEED(SEED)) dut (.clk, .rst_n, .en, .i_in, .dout, .ready);

  always #12.5 clk = !clk;

  // ---- PULSE TIMES
  realtime t_rise, t_fall;
  int n_rise = 0;
  always @(posedge dout) begin
    t_rise = $realtime;
    n_rise = n_rise + 1;
  end
  always @(negedge dout) t_fall = $realtime;

  // ---- CSA PEAK
  real v_peak, t_peak;
  always @(dut.u_fe.csa_out)
    if (dut.u_fe.csa_out > v_peak) begin
      v_peak = dut.u_fe.csa_out;
      t_peak = $realtime;
    end

  // ---- SWEEP
  real q, v_base;
  realtime t0;
  int seen;
  initial begin
    #100 rst_n = 1'b1;
    #100 en = 1'b1;
    @(posedge ready);
    $display("ready t_s=%.6e", $realtime * 1e-9);
    #1000;
    for (int k = 0; k < N_CHARGES; k++) begin
      q = N_CHARGES > 1 ? Q_FIRST + (Q_LAST - Q_FIRST) * k / (N_CHARGES - 1) : Q_FIRST;
      for (int r = 0; r < N_REPEAT; r++) begin
        // a hit only while READY is high, after a refresh settles
        if (!ready) begin
          @(posedge ready);
          #1000;
        end
        seen = n_rise;
        v_base = dut.u_fe.csa_out;
        v_peak = v_base;
        t0 = $realtime;
        i_in = q / T_HIT;
        #(T_HIT * 1e9) i_in = 0.0;
        #(T_SPACE * 1e9 - T_HIT * 1e9);
        if (n_rise == seen)
          $display("hit q_c=%.6e pulses=0 peak_v=%.6e t_peak_s=%.6e", q, v_peak - v_base,
                   (t_peak - t0) * 1e-9);
        else
          $display("hit q_c=%.6e pulses=%0d toa_s=%.6e tot_s=%.6e peak_v=%.6e t_peak_s=%.6e", q,
                   n_rise - seen, (t_rise - t0) * 1e-9, (t_fall - t_rise) * 1e-9, v_peak - v_base,
                   (t_peak - t0) * 1e-9);
      end
    end
    $display("done");
    $finish;
  end

endmodule
