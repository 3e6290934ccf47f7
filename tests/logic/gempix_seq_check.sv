// Scoreboard of the sequencer: the phase table as a clock-by-clock reference, compared with its outputs.

`timescale 1ns / 1ps

module gempix_seq_check #(
    parameter int unsigned N_HOLD = 4096,
    parameter string       NAME   = "seq"
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic dchk,
    input logic bias_en,
    input logic rst,
    input logic az,
    input logic azi,
    input logic chk,
    input logic thr,
    input logic ready
);

  typedef enum int {P_OFF, P_WAIT, P_AZ, P_REL, P_CHK, P_THR, P_READY, P_REFRESH, P_GAP} phase_t;

  // PHASE TABLE
  localparam int WAIT_CLOCKS = 64;
  localparam int RST_CLOCKS  = 16;
  localparam int AZ_CLOCKS   = 32;
  localparam int REL_CLOCKS  = 1;
  localparam int CHK_CLOCKS  = 20;
  localparam int THR_CLOCKS  = 8;
  localparam int GAP_CLOCKS  = 16;
  localparam int SEEN_CLOCKS = 3;   // a refresh looks at dchk from its third clock on
  localparam int EN_EDGES    = 2;   // rising edges that take EN before WAIT

  phase_t phase = P_OFF;
  int left = 0;              // clocks left in a timed phase
  int since = 0;             // clocks since the phase began
  int taken = 0;             // rising edges seen with EN and RST_N high, up to EN_EDGES
  logic dchk_1 = 1'b0;       // dchk at the last rising edge
  logic dchk_2 = 1'b0;       // and at the one before
  logic azi_expected = 1'b0;
  logic thr_expected = 1'b0;

  int mismatches = 0;
  int uncompared = 0;        // clock edges left out after an ambiguous start
  int corrections = 0;       // AZ phases begun
  int checks_passed = 0;
  int checks_failed = 0;
  int refreshes = 0;

  wire run = (rst_n === 1'b1) && (en === 1'b1);

  // EN rising in the same time step as a rising clock edge may be taken on that edge or on the next, so
  // the reference is not compared until EN or RST_N falls again.
  realtime t_run_rise = -1.0;
  realtime t_clock_rise = -2.0;
  logic unsure = 1'b0;

  always @(posedge run) begin
    t_run_rise = $realtime;
    if (t_run_rise == t_clock_rise) unsure = 1'b1;
  end

  function automatic string phase_name(input phase_t p);
    case (p)
      P_OFF:     return "OFF";
      P_WAIT:    return "WAIT";
      P_AZ:      return "AZ";
      P_REL:     return "release";
      P_CHK:     return "CHK";
      P_THR:     return "THR";
      P_READY:   return "READY";
      P_REFRESH: return "refresh";
      default:   return "GAP";
    endcase
  endfunction

  task automatic enter(input phase_t p, input int clocks);
    phase = p;
    left  = clocks;
    since = 0;
    if (p == P_AZ) corrections++;
    if (p == P_REFRESH) refreshes++;
  endtask

  // EXPECTED OUTPUTS
  // Rising-edge outputs follow the phase; azi and thr copy az and the threshold step on falling edges.
  function automatic logic [6:0] expected();
    logic bias, reset, zero, check, step, rdy;
    bias  = phase != P_OFF;
    reset = phase == P_OFF || (phase == P_WAIT && since < RST_CLOCKS);
    zero  = phase == P_AZ;
    check = phase == P_CHK;
    step  = phase == P_THR || phase == P_READY || phase == P_REFRESH;
    rdy   = phase == P_READY;
    return {bias, reset, zero, azi_expected, check, thr_expected, rdy};
  endfunction

  function automatic logic step_expected();
    return phase == P_THR || phase == P_READY || phase == P_REFRESH;
  endfunction

  // OFF AT ONCE
  always @(negedge run) begin
    unsure = 1'b0;
    phase = P_OFF;
    left = 0;
    since = 0;
    taken = 0;
    azi_expected = 1'b0;
    thr_expected = 1'b0;
  end

  // REFERENCE STEP
  always @(posedge clk) begin
    t_clock_rise = $realtime;
    if (t_run_rise == t_clock_rise) unsure = 1'b1;
    if (run) begin
      if (taken < EN_EDGES) begin
        taken++;
      end else begin
        since++;
        case (phase)
          P_OFF: enter(P_WAIT, WAIT_CLOCKS);
          P_REFRESH: if (since >= SEEN_CLOCKS && !dchk_2) enter(P_GAP, GAP_CLOCKS);
          default: begin
            left--;
            if (left == 0) begin
              case (phase)
                P_WAIT:  enter(P_AZ, AZ_CLOCKS);
                P_AZ:    enter(P_REL, REL_CLOCKS);
                P_REL:   enter(P_CHK, CHK_CLOCKS);
                P_CHK:   if (dchk_2) begin
                           checks_passed++;
                           enter(P_THR, THR_CLOCKS);
                         end else begin
                           checks_failed++;
                           enter(P_GAP, GAP_CLOCKS);
                         end
                P_THR:   enter(P_READY, N_HOLD);
                P_READY: enter(P_REFRESH, 0);
                default: enter(P_AZ, AZ_CLOCKS);
              endcase
            end
          end
        endcase
      end
    end
    dchk_2 = dchk_1;
    dchk_1 = dchk;
  end

  always @(negedge clk) begin
    if (run && phase != P_OFF) begin
      azi_expected = phase == P_AZ;
      thr_expected = step_expected();
    end
  end

  // COMPARISON
  // Outputs are looked at 5 ns after each clock edge and 0.5 ns after EN or RST_N falls.
  task automatic compare(input string where);
    logic [6:0] got, want;
    got  = {bias_en, rst, az, azi, chk, thr, ready};
    want = expected();
    if (unsure) begin
      uncompared++;
    end else if (got !== want) begin
      mismatches++;
      if (mismatches <= 5)
        $display("%s mismatch at %0.2f ns (%s, %s): bias_en rst az azi chk thr ready %b, expected %b",
                 NAME, $realtime, where, phase_name(phase), got, want);
    end
  endtask

  always @(clk) #5.0 compare("clock edge");
  always @(negedge run) #0.5 compare("EN or RST_N low");

endmodule
