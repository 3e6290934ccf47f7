// gempix_pixel: model of the whole gempix macro, the sequencer's RTL driving the real-number front end.

`timescale 1ns / 1ps

module gempix_pixel #(
    parameter int unsigned N_HOLD = 4096,  // passed to the sequencer
    parameter int  SEED     = 1,           // noise and residual offset draws
    parameter real V_OFFSET = 3.91e-3      // V, mean residual offset; above V_CHECK every check fails
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  real  i_in,     // A, taken out of IN, positive for a hit
    output logic dout,
    output logic ready
);

  logic dchk, bias_en, rst, az, azi, chk, thr;
  real  csa_out;

  gempix_seq #(.N_HOLD(N_HOLD)) u_seq (
      .clk, .rst_n, .en, .dchk,
      .bias_en, .rst, .az, .azi, .chk, .thr, .ready
  );

  gempix_fe #(.SEED(SEED), .V_OFFSET(V_OFFSET)) u_fe (
      .bias_en, .rst, .az, .azi, .chk, .thr, .ready,
      .i_in, .dout, .dchk, .csa_out
  );

endmodule
