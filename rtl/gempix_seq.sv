// Wake-up, offset-correction and refresh sequencer of the gempix pixel front-end, with gated clocks.

`timescale 1ns / 1ps

module gempix_seq #(
    parameter int unsigned N_HOLD = 4096   // READY hold in clocks, at least 16; a testbench shortens it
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

  // PHASE LENGTHS IN CLOCKS
  localparam int unsigned N_WAIT = 64;
  localparam int unsigned N_RST  = 16;
  localparam int unsigned N_AZ   = 32;
  localparam int unsigned N_GAP  = 16;
  localparam int unsigned N_CHK  = 20;
  localparam int unsigned N_THR  = 8;
  localparam int unsigned N_SEEN = 2;    // dchk_s lags dchk by two clocks

  // HOLD COUNTER SIZE
  localparam int unsigned HOLD_BITS = $clog2(N_HOLD);
  localparam logic [HOLD_BITS-1:0] HOLD_START = HOLD_BITS'((1 << HOLD_BITS) - N_HOLD);
  localparam int unsigned TAP = 2;       // stage whose fall clocks the end-of-hold flop

  typedef enum logic [3:0] {
    S_OFF  = 4'd0,
    S_WAIT = 4'd1,
    S_AZ   = 4'd2,
    S_REL  = 4'd3,
    S_CHK  = 4'd4,
    S_THR  = 4'd5,
    S_RDY  = 4'd6,
    S_RFR  = 4'd7,
    S_GAP  = 4'd8
  } state_t;

  logic arst_n;      // en and rst_n: OFF at once
  logic en_q1;
  logic run_n;       // en synchronised, on a rising edge
  logic run_q;       // run_n half a clock later: releases the phase logic
  logic hold_q;      // READY hold in progress: the phase clock is stopped unless hold_done
  logic hold_done;   // the N_HOLD-th falling edge has passed: the phase clock runs again
  logic done_rst_n;
  logic clk_sync, clk_main, clk_hold;
  logic [HOLD_BITS-1:0] hold_cnt;

  assign arst_n = rst_n & en;

  // CLOCK GATES
  // Each enable may change only while its gate holds the clock off. run_q, hold_q and hold_done change
  // just after a falling edge, so the gates on the high phase pass it whole. ready changes just after a
  // rising edge, while the hold gate's output is low.
  // Plain gates are used rather than the kit's latch-based gate (dlclkp), whose clock pin alone costs
  // 26 fJ a cycle while disabled. Synthesis defines GEMPIX_KIT_CELLS, so that the gates stay whole cells.
`ifdef GEMPIX_KIT_CELLS
  sky130_fd_sc_hd__and2b_1 u_gate_sync (.A_N(run_q), .B(clk), .X(clk_sync));
  sky130_fd_sc_hd__o211a_1 u_gate_main (.A1(hold_done), .A2(~hold_q), .B1(run_q), .C1(clk), .X(clk_main));
  sky130_fd_sc_hd__nor2b_1 u_gate_hold (.A(clk), .B_N(ready), .Y(clk_hold));
`else
  assign clk_sync = clk & ~run_q;
  assign clk_main = clk & run_q & (hold_done | ~hold_q);
  assign clk_hold = ~clk & ready;
`endif

  // ENABLE SYNCHRONISER
  // The only flops clocked in OFF. Their clock stops on the falling edge that sets run_q.
  always_ff @(posedge clk_sync or negedge arst_n) begin
    if (!arst_n) begin
      en_q1 <= 1'b0;
      run_n <= 1'b0;
    end else begin
      en_q1 <= 1'b1;
      run_n <= en_q1;
    end
  end

  always_ff @(negedge clk_sync or negedge arst_n) begin
    if (!arst_n) run_q <= 1'b0;
    else         run_q <= run_n;
  end

  // DCHK SYNCHRONISER
  logic dchk_q1, dchk_s;
  always_ff @(posedge clk_main or negedge run_q) begin
    if (!run_q) begin
      dchk_q1 <= 1'b0;
      dchk_s  <= 1'b0;
    end else begin
      dchk_q1 <= dchk;
      dchk_s  <= dchk_q1;
    end
  end

  // PHASE STATE, COUNTER AND RISING-EDGE OUTPUTS
  (* fsm_encoding = "none" *)
  state_t     state;   // binary: one-hot recoding would add five flops on the phase clock
  logic [5:0] cnt;     // clocks spent in the phase, minus one
  logic       thr_p;   // thr before its half-clock delay

  always_ff @(posedge clk_main or negedge run_q) begin
    if (!run_q) begin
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
        S_OFF: begin
          state   <= S_WAIT;
          cnt     <= '0;
          bias_en <= 1'b1;
          rst     <= 1'b1;
        end
        S_WAIT: begin
          if (cnt == 6'(N_RST - 1)) rst <= 1'b0;
          if (cnt == 6'(N_WAIT - 1)) begin
            state <= S_AZ;
            cnt   <= '0;
            az    <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_AZ: begin
          if (cnt == 6'(N_AZ - 1)) begin
            state <= S_REL;
            cnt   <= '0;
            az    <= 1'b0;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_REL: begin
          state <= S_CHK;
          cnt   <= '0;
          chk   <= 1'b1;
        end
        S_CHK: begin
          if (cnt == 6'(N_CHK - 1)) begin
            cnt <= '0;
            chk <= 1'b0;
            if (dchk_s) begin
              state <= S_THR;
              thr_p <= 1'b1;
            end else begin
              state <= S_GAP;
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_THR: begin
          if (cnt == 6'(N_THR - 1)) begin
            state <= S_RDY;
            cnt   <= '0;
            ready <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        // The phase clock is stopped through the hold: its next edge is the hold's end.
        S_RDY: begin
          state <= S_RFR;
          cnt   <= '0;
          ready <= 1'b0;
        end
        S_GAP: begin
          if (cnt == 6'(N_GAP - 1)) begin
            state <= S_AZ;
            cnt   <= '0;
            az    <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        // Refresh: thr stays up until dchk, sampled after ready fell, reads low, so a pulse in progress
        // ends whole and AZ never starts on one. GAP then tracks csa_out's return.
        S_RFR: begin
          if (cnt != 6'(N_SEEN)) begin
            cnt <= cnt + 1'b1;
          end else if (!dchk_s) begin
            state <= S_GAP;
            cnt   <= '0;
            thr_p <= 1'b0;
          end
        end
        default: begin
          state <= S_OFF;
          cnt   <= '0;
        end
      endcase
    end
  end

  // HALF-CLOCK OUTPUTS
  always_ff @(negedge clk_main or negedge run_q) begin
    if (!run_q) begin
      azi <= 1'b0;
      thr <= 1'b0;
    end else begin
      azi <= az;
      thr <= thr_p;
    end
  end

  // PHASE CLOCK STOP
  // Set on the falling edge after ready rises. hold_done restarts clk_main, whose next rising edge ends
  // READY, and hold_q is cleared on the falling edge after that.
  always_ff @(negedge clk_main or negedge run_q) begin
    if (!run_q) hold_q <= 1'b0;
    else        hold_q <= ready;
  end

  // HOLD COUNTER
  // Ripple up-counter of the falling clock edges in READY, loaded while ready is low so that it wraps on
  // the N_HOLD-th. Only its first stage runs at 40 MHz. The end-of-hold flop samples the upper stages
  // when stage TAP falls, so hold_done follows that edge after TAP + 2 clock-to-output delays, not the
  // whole ripple, and is in place before the next rising edge ends READY.
  always_ff @(posedge clk_hold or negedge ready) begin
    if (!ready) hold_cnt[0] <= HOLD_START[0];
    else        hold_cnt[0] <= ~hold_cnt[0];
  end

  for (genvar k = 1; k < HOLD_BITS; k++) begin : g_hold
    always_ff @(negedge hold_cnt[k-1] or negedge ready) begin
      if (!ready) hold_cnt[k] <= HOLD_START[k];
      else        hold_cnt[k] <= ~hold_cnt[k];
    end
  end

  // hold_done stays set until hold_q has fallen, so that the gate's enable holds through the rising edge
  // that ends READY. The stages' load after the wrap only raises bits, so stage TAP cannot fall meanwhile.
  assign done_rst_n = ready | hold_q;

  always_ff @(negedge hold_cnt[TAP] or negedge done_rst_n) begin
    if (!done_rst_n) hold_done <= 1'b0;
    else             hold_done <= &hold_cnt[HOLD_BITS-1:TAP+1];
  end

endmodule
