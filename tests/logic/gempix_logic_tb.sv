// Self-checking testbench of the sequencer driving the real-number model of the front end.

`timescale 1ns / 1ps

module gempix_logic_tb;

  localparam realtime T_CLK = 25.0;
  localparam int unsigned N_HOLD = 100;   // short, so that every case reaches a refresh soon
  localparam real Q_HIT = 2e-15;          // C
  localparam real Q_LONG = 4e-15;         // C, a pulse that spans READY's fall
  localparam real V_OFFSET_BAD = 20e-3;   // V, above the check step V_CHECK: every check fails

  typedef enum int {P_OFF, P_WAIT, P_AZ, P_REL, P_CHK, P_THR, P_READY, P_REFRESH, P_GAP} phase_t;

  // The clock is offset by 50 ps from the model's 0.1 ns steps, so that dchk never changes on an edge.
  logic clk = 1'b0;
  initial begin
    #0.05;
    forever #(T_CLK / 2) clk = ~clk;
  end

  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic en_bad = 1'bx;
  real  i_in = 0.0;
  real  i_bad = 0.0;
  logic dout, ready, dout_bad, ready_bad;

  gempix_pixel #(.N_HOLD(N_HOLD)) dut (.clk, .rst_n, .en, .i_in, .dout, .ready);

  gempix_pixel #(.N_HOLD(N_HOLD), .V_OFFSET(V_OFFSET_BAD)) dut_bad (
      .clk, .rst_n, .en(en_bad), .i_in(i_bad), .dout(dout_bad), .ready(ready_bad)
  );

  gempix_seq_check #(.N_HOLD(N_HOLD), .NAME("pixel")) ref_main (
      .clk, .rst_n, .en, .dchk(dut.u_seq.dchk),
      .bias_en(dut.u_seq.bias_en), .rst(dut.u_seq.rst), .az(dut.u_seq.az), .azi(dut.u_seq.azi),
      .chk(dut.u_seq.chk), .thr(dut.u_seq.thr), .ready(dut.u_seq.ready)
  );

  gempix_seq_check #(.N_HOLD(N_HOLD), .NAME("offset pixel")) ref_bad (
      .clk, .rst_n, .en(en_bad), .dchk(dut_bad.u_seq.dchk),
      .bias_en(dut_bad.u_seq.bias_en), .rst(dut_bad.u_seq.rst), .az(dut_bad.u_seq.az),
      .azi(dut_bad.u_seq.azi), .chk(dut_bad.u_seq.chk), .thr(dut_bad.u_seq.thr),
      .ready(dut_bad.u_seq.ready)
  );

  // EDGE TIMES
  realtime t_en_rise, t_ready_rise, t_ready_fall, t_az_rise, t_chk_fall, t_thr_rise;
  realtime t_thr_fall, t_dout_rise, t_dout_fall;
  int n_dout = 0;
  int n_az = 0;

  always @(posedge en) t_en_rise = $realtime;
  always @(posedge dut.u_seq.ready) t_ready_rise = $realtime;
  always @(negedge dut.u_seq.ready) t_ready_fall = $realtime;
  always @(posedge dut.u_seq.az) begin
    t_az_rise = $realtime;
    n_az++;
  end
  always @(negedge dut.u_seq.chk) t_chk_fall = $realtime;
  always @(posedge dut.u_seq.thr) t_thr_rise = $realtime;
  always @(negedge dut.u_seq.thr) t_thr_fall = $realtime;
  always @(posedge dout) begin
    t_dout_rise = $realtime;
    n_dout++;
  end
  always @(negedge dout) t_dout_fall = $realtime;

  // CHECKS
  int failures = 0;
  int checks = 0;
  int cases = 0;
  string case_name;
  int case_mismatches;

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    case_mismatches = ref_main.mismatches + ref_bad.mismatches;
    $display("case %s at %0.1f ns", name, $realtime);
  endtask

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) failures++;
    $display("  %s %s: %s", ok ? "ok  " : "FAIL", case_name, what);
  endtask

  task automatic check_time(input string what, input realtime got, input realtime want);
    checks++;
    if (got < want - 0.01 || got > want + 0.01) begin
      failures++;
      $display("  FAIL %s: %s at %0.2f ns, expected %0.2f ns", case_name, what, got, want);
    end else begin
      $display("  ok   %s: %s at %0.2f ns", case_name, what, got);
    end
  endtask

  task automatic end_case();
    check("outputs follow the phase table on every clock",
          ref_main.mismatches + ref_bad.mismatches == case_mismatches);
  endtask

  // First rising clock edge after t.
  function automatic realtime edge_after(input realtime t);
    realtime e;
    e = 0.05 + T_CLK / 2;
    while (e <= t) e += T_CLK;
    return e;
  endfunction

  task automatic hit(input real q);
    i_in = q / 1e-9;
    #1.0 i_in = 0.0;
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_phase(input phase_t p);
    wait (ref_main.phase == p);
  endtask

  // One wake-up must end in READY this many clocks after the first rising edge after EN.
  localparam int WAKE_CLOCKS = 2 + 64 + 32 + 1 + 20 + 8;
  localparam int REPEAT_CLOCKS = 16 + 32 + 1 + 20;

  // CASES
  realtime t0, t1, t_hit;
  int n0, corrections0, failed0;
  phase_t phases [8] = '{P_WAIT, P_AZ, P_REL, P_CHK, P_THR, P_READY, P_REFRESH, P_GAP};
  string phase_names [8] = '{"WAIT", "AZ", "release", "CHK", "THR", "READY", "refresh", "GAP"};
  string low_names [2] = '{"2.3 clocks", "4 ns"};

  initial begin
    // RST_N low at power-up, EN unknown until then
    #1.0 rst_n = 1'b0;
    en = 1'b0;
    en_bad = 1'b0;
    #60.3 rst_n = 1'b1;
    #150.7;

    begin_case("wake-up");
    en = 1'b1;
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    check_time("READY rises", t_ready_rise, edge_after(t_en_rise) + WAKE_CLOCKS * T_CLK);
    check("one correction, no repeat", n_az == 1);
    wait (dut.u_seq.ready === 1'b0);
    #0.1;
    check_time("READY falls after the hold", t_ready_fall, t_ready_rise + N_HOLD * T_CLK);
    end_case();

    begin_case("hit in READY");
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    #300.0;
    n0 = n_dout;
    t_hit = $realtime;
    hit(Q_HIT);
    #1000.0;
    check("one DOUT pulse", n_dout - n0 == 1);
    check("DOUT low again", dout === 1'b0 && t_dout_fall > t_dout_rise);
    check("DOUT rises within 20 ns of the hit", t_dout_rise > t_hit && t_dout_rise < t_hit + 20.0);
    end_case();

    begin_case("refresh with a pulse across READY's fall");
    wait (dut.u_seq.ready === 1'b0);
    #0.1;
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    #(N_HOLD * T_CLK - 40.0);
    n0 = n_dout;
    hit(Q_LONG);
    wait (dut.u_seq.ready === 1'b0);
    #0.1;
    check("DCHK high when READY falls", dut.dchk === 1'b1);
    wait (dut.dchk === 1'b0);
    t0 = $realtime;
    wait (dut.u_seq.az === 1'b1);
    #0.1;
    check("one DOUT pulse", n_dout - n0 == 1);
    check("DOUT ends with DCHK, not with READY", t_dout_fall > t_ready_fall && t_dout_fall == t0);
    check("AZ rises after DCHK fell", t_az_rise > t0);
    // GAP begins on the first edge, three or more after READY fell, whose synchroniser saw DCHK low.
    t1 = edge_after(t0) + 2 * T_CLK;
    if (t1 < t_ready_fall + 3 * T_CLK) t1 = t_ready_fall + 3 * T_CLK;
    check_time("THR falls once DCHK is seen low", t_thr_fall, t1 + T_CLK / 2);
    check_time("AZ rises after GAP", t_az_rise, t1 + 16 * T_CLK);
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    end_case();

    begin_case("hit in AZ: failed check, one repeat");
    en = 1'b0;
    clocks(3);
    #7.3 en = 1'b1;
    n0 = n_az;
    failed0 = ref_main.checks_failed;
    wait_phase(P_AZ);
    #400.0 hit(Q_HIT);
    wait (n_az - n0 == 2 || dut.u_seq.ready === 1'b1);
    #0.1;
    check_time("AZ again 16 clocks after CHK fell", t_az_rise, t_chk_fall + 16 * T_CLK);
    check("no threshold step after the failed check", t_thr_rise < t_en_rise);
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    check("the check failed once", ref_main.checks_failed - failed0 == 1);
    check("two corrections", n_az - n0 == 2);
    check_time("READY rises after one repeat", t_ready_rise,
               edge_after(t_en_rise) + (WAKE_CLOCKS + REPEAT_CLOCKS) * T_CLK);
    end_case();

    begin_case("offset above half the step: every check fails");
    corrections0 = ref_bad.corrections;
    en_bad = 1'b1;
    #15000.0;
    check("no READY", ready_bad === 1'b0 && ref_bad.checks_passed == 0);
    check("five corrections or more, each check failed",
          ref_bad.corrections - corrections0 >= 5 && ref_bad.checks_failed >= ref_bad.corrections - 1);
    en_bad = 1'b0;
    end_case();

    // EN low for 2.3 clocks, then for 4 ns, in every phase
    for (int lowtime = 0; lowtime < 2; lowtime++) begin
      for (int p = 0; p < 8; p++) begin
        begin_case({"EN low for ", low_names[lowtime], " in ", phase_names[p]});
        if (phases[p] == P_WAIT) begin
          en = 1'b0;
          #30.0 en = 1'b1;
        end
        wait_phase(phases[p]);
        if (phases[p] == P_REFRESH) clocks(1);
        else if (phases[p] != P_REL) clocks(3);
        #9.3 en = 1'b0;
        t0 = $realtime;
        #0.5 check("OFF at once", dut.u_seq.bias_en === 1'b0 && dut.u_seq.ready === 1'b0 &&
                                  dut.u_seq.rst === 1'b1 && dout === 1'b0);
        if (lowtime == 0) #(2.3 * T_CLK - 0.5);
        else #3.5;
        en = 1'b1;
        wait (dut.u_seq.ready === 1'b1);
        #0.1;
        check_time("READY after a full wake-up", t_ready_rise, edge_after(t_en_rise) + WAKE_CLOCKS * T_CLK);
        end_case();
      end
    end

    begin_case("RST_N low in AZ, then in READY for 3 ns");
    wait_phase(P_AZ);
    clocks(5);
    #4.1 rst_n = 1'b0;
    #40.0 rst_n = 1'b1;
    t0 = $realtime;
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    check_time("READY after a full wake-up", t_ready_rise, edge_after(t0) + WAKE_CLOCKS * T_CLK);
    clocks(10);
    #2.2 rst_n = 1'b0;
    #3.0 rst_n = 1'b1;
    t0 = $realtime;
    wait (dut.u_seq.ready === 1'b1);
    #0.1;
    check_time("READY after a full wake-up", t_ready_rise, edge_after(t0) + WAKE_CLOCKS * T_CLK);
    end_case();

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("mismatches = %0d", ref_main.mismatches + ref_bad.mismatches);
    $display("failures = %0d", failures);
    $finish;
  end

  // A case that never ends is a failure, not a hang.
  initial begin
    #400000.0;
    $display("timeout at %0.1f ns in case %s", $realtime, case_name);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
