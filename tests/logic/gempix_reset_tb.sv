// Reset test of the sequencer alone: every output known after each RST_N and EN event.

`timescale 1ns / 1ps

module gempix_reset_tb;

  localparam realtime T_CLK = 25.0;
  localparam int unsigned N_HOLD = 20;

  logic clk = 1'b0;
  logic rst_n, en, dchk;
  logic bias_en, rst, az, azi, chk, thr, ready;

  gempix_seq #(.N_HOLD(N_HOLD)) dut (
      .clk, .rst_n, .en, .dchk,
      .bias_en, .rst, .az, .azi, .chk, .thr, .ready
  );

  always #(T_CLK / 2) clk = ~clk;

  gempix_seq_check #(.N_HOLD(N_HOLD), .NAME("sequencer")) ref_seq (
      .clk, .rst_n, .en, .dchk, .bias_en, .rst, .az, .azi, .chk, .thr, .ready
  );

  // the product's hold, on the same inputs, checked by its own scoreboard
  logic [6:0] product;
  gempix_seq dut_product (
      .clk, .rst_n, .en, .dchk,
      .bias_en(product[6]), .rst(product[5]), .az(product[4]), .azi(product[3]), .chk(product[2]),
      .thr(product[1]), .ready(product[0])
  );

  gempix_seq_check #(.N_HOLD(4096), .NAME("product sequencer")) ref_product (
      .clk, .rst_n, .en, .dchk, .bias_en(product[6]), .rst(product[5]), .az(product[4]),
      .azi(product[3]), .chk(product[2]), .thr(product[1]), .ready(product[0])
  );

  // UNKNOWN OUTPUT WATCH
  // Armed by the first RST_N low. Every output is looked at 0.1 ns after each clock edge and after each
  // change of an output; an output counts once for each event after which it was seen unknown.
  logic armed = 1'b0;
  int   event_index = 0;
  int   unknown_outputs = 0;
  int   unknown_samples = 0;
  logic [6:0] seen_unknown = '0;
  string names [7] = '{"bias_en", "rst", "az", "azi", "chk", "thr", "ready"};

  task automatic look(input string where);
    logic [6:0] outs;
    outs = {ready, thr, chk, azi, az, rst, bias_en};
    if (!armed) return;
    for (int i = 0; i < 7; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        unknown_samples++;
        if (!seen_unknown[i]) begin
          seen_unknown[i] = 1'b1;
          unknown_outputs++;
          $display("unknown: %s at %0.1f ns after event %0d (%s)", names[i], $realtime, event_index, where);
        end
      end
    end
  endtask

  always @(clk) #0.1 look("clock edge");
  always @(bias_en or rst or az or azi or chk or thr or ready) #0.1 look("output change");

  task automatic next_event(input string what);
    event_index++;
    seen_unknown = '0;
    $display("event %0d at %0.1f ns: %s", event_index, $realtime, what);
  endtask

  // Outputs of OFF, checked right after each event that must reach it.
  int off_misses = 0;
  task automatic expect_off(input string what);
    #0.5;
    if ({bias_en, rst, az, azi, chk, thr, ready} !== 7'b0100000) begin
      off_misses++;
      $display("not OFF after %s: bias_en %b rst %b az %b azi %b chk %b thr %b ready %b",
               what, bias_en, rst, az, azi, chk, thr, ready);
    end
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // EVENTS
  initial begin
    rst_n = 1'bx;
    en    = 1'bx;
    dchk  = 1'bx;

    #5.3 rst_n = 1'b0;
    armed = 1'b1;
    next_event("power-up with RST_N low, EN and DCHK unknown");
    expect_off("RST_N low at power-up");
    clocks(3);
    #3.1 en = 1'b0;

    #40.7 rst_n = 1'b1;
    next_event("RST_N rises with EN low");
    expect_off("RST_N rising with EN low");
    clocks(4);

    #7.9 en = 1'b1;
    next_event("EN rises, DCHK unknown through WAIT");
    clocks(50);
    dchk = 1'b1;
    clocks(40);

    #4.4 en = 1'b0;
    next_event("EN falls in AZ");
    expect_off("EN falling in AZ");
    clocks(3);

    #9.6 en = 1'b1;
    next_event("EN rises");
    wait (chk === 1'b1);
    clocks(5);
    #6.2 rst_n = 1'b0;
    next_event("RST_N falls in CHK");
    expect_off("RST_N falling in CHK");
    clocks(2);

    #11.0 rst_n = 1'b1;
    next_event("RST_N rises with EN high: wake-up, hold, refresh");
    wait (ready === 1'b1);
    dchk = 1'b0;
    wait (ready === 1'b0);
    wait (az === 1'b1);
    dchk = 1'b1;
    wait (ready === 1'b1);
    clocks(5);

    #3.0 en = 1'b0;
    #3.0 en = 1'b1;
    next_event("EN low for 3 ns in READY");
    clocks(3);

    @(posedge clk) en = 1'b0;
    next_event("EN falls on a rising clock edge");
    expect_off("EN falling on a clock edge");
    clocks(2);
    @(negedge clk) en = 1'b1;
    next_event("EN rises on a falling clock edge");
    clocks(4);
    @(posedge clk) en = 1'b0;
    @(posedge clk) en = 1'b1;
    next_event("EN low for one clock, changed on rising edges");
    wait (ready === 1'b1);

    #2.0 rst_n = 1'b0;
    en = 1'b0;
    next_event("RST_N and EN fall together in READY");
    expect_off("RST_N and EN falling together");
    #13.0 rst_n = 1'b1;
    #1.0 en = 1'b1;
    next_event("both rise again");
    wait (ready === 1'b1);
    clocks(4);

    next_event("the product's hold of 4096 clocks, its refresh and the next READY");
    wait (product[0] === 1'b1);
    wait (product[0] === 1'b0);
    dchk = 1'b0;
    wait (product[4] === 1'b1);
    dchk = 1'b1;
    wait (product[0] === 1'b1);
    clocks(4);

    $display("events = %0d", event_index);
    $display("off_misses = %0d", off_misses);
    $display("unknown_samples = %0d", unknown_samples);
    $display("uncompared_edges = %0d", ref_seq.uncompared + ref_product.uncompared);
    $display("sequence_mismatches = %0d", ref_seq.mismatches + ref_product.mismatches);
    $display("unknown_outputs = %0d", unknown_outputs + off_misses);
    $finish;
  end

  // A wait above that never ends is a failure, not a hang.
  initial begin
    #400000;
    $display("timeout at %0.1f ns after event %0d", $realtime, event_index);
    $display("sequence_mismatches = %0d", ref_seq.mismatches + ref_product.mismatches + 1);
    $display("unknown_outputs = %0d", unknown_outputs + off_misses + 1);
    $finish;
  end

endmodule
