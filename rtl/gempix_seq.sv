// gempix_seq: wake-up and offset-correction sequencer of the gempix pixel front-end.
// 40 MHz clk. Phases (clocks): OFF, WAIT 64 (rst for the first 16), AZ 32, release 1, CHK 20,
// THR 8, READY (hold N_HOLD = 4096, then refresh through AZ). A failed check goes through GAP (16 clocks
// with every output low but bias_en, so that the discriminator's bypass brings its reference back onto
// csa_out) to AZ again. See doc/interfaces.md.
// WAIT is 64 clocks because the bias outputs need 1.0 to 1.7 us to settle within 0.1 mV, and csa_out
// must be still while the reference samples it in AZ; AZ is 32 clocks (2.8 time constants of the
// reference's filter, which starts on csa_out after WAIT or GAP). GAP is 16 clocks: the reference's
// charge, dumped into csa_out through the bypass, must have been absorbed before AZ starts. With one
// repeat, wake-up stays within 5 us.
// Outputs are flops. The half-clock steps (azi after az, thr after chk) come from negedge flops
// that copy a posedge flop, so the phases never overlap.
// en is asynchronous. It acts as a reset through a two-flop synchroniser: en low (or rst_n low)
// clears the synchroniser at once and the whole sequencer is in OFF within a gate delay; en high
// is taken after two clock edges and the sequence restarts at WAIT.
// dchk (the discriminator's decision) is synchronised by two flops.

`timescale 1ns / 1ps

module gempix_seq #(
    parameter int unsigned N_HOLD = 4096   // 4096 in the product; a testbench shortens it to reach a refresh
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic dchk,
    output logic bias_en,
    output logic rst,
    output logic az,
    output logic azi,
    output logic chk,
    output logic thr,
    output logic ready
);

  // phase lengths in clocks
  localparam int unsigned N_WAIT  = 64;
  localparam int unsigned N_RST   = 16;
  localparam int unsigned N_AZ    = 32;
  localparam int unsigned N_GAP   = 16;
  localparam int unsigned N_CHK   = 20;
  localparam int unsigned N_THR   = 8;
  localparam int unsigned N_SEEN  = 2;   // dchk_s lags dchk by two clocks

  typedef enum logic [3:0] {
    S_OFF   = 4'd0,
    S_WAIT  = 4'd1,
    S_AZ    = 4'd2,
    S_REL   = 4'd3,
    S_CHK   = 4'd4,
    S_THR   = 4'd5,
    S_RDY   = 4'd6,
    S_RFR   = 4'd7,
    S_GAP   = 4'd8
  } state_t;

  // ---- enable synchroniser: asynchronous assert of OFF, synchronous release
  logic arst_n;
  logic en_q1, run_n;
  assign arst_n = rst_n & en;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      en_q1 <= 1'b0;
      run_n <= 1'b0;
    end else begin
      en_q1 <= 1'b1;
      run_n <= en_q1;
    end
  end

  // ---- dchk synchroniser
  logic dchk_q1, dchk_s;
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      dchk_q1 <= 1'b0;
      dchk_s  <= 1'b0;
    end else begin
      dchk_q1 <= dchk;
      dchk_s  <= dchk_q1;
    end
  end

  // ---- phase state, counter and posedge outputs
  state_t      state;
  logic [11:0] cnt;    // clocks spent in the phase, minus one
  logic        thr_p;  // thr before its half-clock delay

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state   <= S_OFF;
      cnt     <= '0;
      bias_en <= 1'b0;
      rst     <= 1'b1;
      az      <= 1'b0;
      chk     <= 1'b0;
      thr_p   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      case (state)
        S_OFF: begin                         // enable taken: bias on, CSA held in reset
          state   <= S_WAIT;
          cnt     <= '0;
          bias_en <= 1'b1;
          rst     <= 1'b1;
        end
        S_WAIT: begin
          if (cnt == 12'(N_RST - 1)) rst <= 1'b0;
          if (cnt == 12'(N_WAIT - 1)) begin
            state <= S_AZ;
            cnt   <= '0;
            az    <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_AZ: begin
          if (cnt == 12'(N_AZ - 1)) begin    // az falls; azi follows on the falling edge
            state <= S_REL;
            cnt   <= '0;
            az    <= 1'b0;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_REL: begin                         // one clock after az falls: chk rises
          state <= S_CHK;
          cnt   <= '0;
          chk   <= 1'b1;
        end
        S_CHK: begin
          if (cnt == 12'(N_CHK - 1)) begin
            cnt <= '0;
            chk <= 1'b0;
            if (dchk_s) begin                // correction good: threshold up
              state <= S_THR;
              thr_p <= 1'b1;
            end else begin                   // correction failed: gap, then AZ again
              state <= S_GAP;
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_THR: begin
          if (cnt == 12'(N_THR - 1)) begin
            state <= S_RDY;
            cnt   <= '0;
            ready <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_RDY: begin                         // hold, then refresh
          if (cnt != 12'(N_HOLD - 1)) begin
            cnt <= cnt + 1'b1;
          end else begin
            state <= S_RFR;
            cnt   <= '0;
            ready <= 1'b0;
          end
        end
        S_GAP: begin                         // all low: the reference is brought back onto csa_out
          if (cnt == 12'(N_GAP - 1)) begin
            state <= S_AZ;
            cnt   <= '0;
            az    <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        // Refresh: ready is low and the discriminator's output gate keeps a pulse in progress whole.
        // thr stays up until dchk, sampled after ready fell, reads low; GAP then tracks csa_out's
        // return after that pulse fast before AZ, so a refresh never starts on a pulse.
        S_RFR: begin
          if (cnt != 12'(N_SEEN)) begin
            cnt <= cnt + 1'b1;
          end else if (!dchk_s) begin
            state <= S_GAP;
            cnt   <= '0;
            thr_p <= 1'b0;                   // thr falls on the next falling edge
          end
        end
        default: begin
          state <= S_OFF;
          cnt   <= '0;
        end
      endcase
    end
  end

  // ---- half-clock outputs: negedge copies of az and thr_p
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      azi <= 1'b0;
      thr <= 1'b0;
    end else begin
      azi <= az;
      thr <= thr_p;
    end
  end

endmodule
