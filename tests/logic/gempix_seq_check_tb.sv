// Known-answer test of the scoreboard: the sequencer as it is, with AZ one clock late, and with CHK unknown.

`timescale 1ns / 1ps

module gempix_seq_check_tb;

  localparam realtime T_CLK = 25.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic dchk = 1'b1;
  logic bias_en, rst, az, azi, chk, thr, ready;
  logic az_late = 1'b0;

  always #(T_CLK / 2) clk = ~clk;

  gempix_seq #(.N_HOLD(20)) dut (.clk, .rst_n, .en, .dchk, .bias_en, .rst, .az, .azi, .chk, .thr, .ready);

  always @(posedge clk) az_late <= az;

  gempix_seq_check #(.N_HOLD(20), .NAME("clean")) ref_clean (
      .clk, .rst_n, .en, .dchk, .bias_en, .rst, .az, .azi, .chk, .thr, .ready
  );

  gempix_seq_check #(.N_HOLD(20), .NAME("late")) ref_late (
      .clk, .rst_n, .en, .dchk, .bias_en, .rst, .az(az_late), .azi, .chk, .thr, .ready
  );

  gempix_seq_check #(.N_HOLD(20), .NAME("unknown")) ref_unknown (
      .clk, .rst_n, .en, .dchk, .bias_en, .rst, .az, .azi, .chk(1'bx), .thr, .ready
  );

  initial begin
    #3.0 rst_n = 1'b0;
    en = 1'b0;
    #50.0 rst_n = 1'b1;
    #20.0 en = 1'b1;
    wait (ready === 1'b1);
    repeat (4) @(posedge clk);
    $display("corrections = %0d", ref_clean.corrections);
    $display("clean_mismatches = %0d", ref_clean.mismatches);
    $display("late_mismatches = %0d", ref_late.mismatches);
    $display("unknown_mismatches = %0d", ref_unknown.mismatches);
    $finish;
  end

endmodule
