// gempix_csa_tb: the front end's CSA alone, bias on, hits as the CSA's block deck gives them; prints csa_out.

`timescale 1ns / 1ps

module gempix_csa_tb #(
    parameter real T_PRINT = 0.5e-9,   // s
    parameter real T_STOP  = 4.3e-6    // s
);

  logic bias_en = 1'b1;
  logic rst = 1'b1;
  logic idle = 1'b0;
  real  i_in = 0.0;
  logic dout, dchk;
  real  csa_out;

  gempix_fe u_fe (
      .bias_en, .rst, .az(idle), .azi(idle), .chk(idle), .thr(idle), .ready(idle),
      .i_in, .dout, .dchk, .csa_out
  );

  // 1 ns rectangles of the charge q from t_hit on
  task automatic hit(input real t_hit, input real q);
    #(t_hit * 1e9 - $realtime);
    i_in = q / 1e-9;
    #1 i_in = 0.0;
  endtask

  initial begin
    #10 rst = 1'b0;
    hit(0.3e-6, 0.25e-15);
    hit(1.3e-6, 1e-15);
    hit(2.3e-6, 4e-15);
    hit(3.3e-6, 8e-15);
  end

  initial begin
    $display("time csa_out");
    forever begin
      $display("%.6e %.9e", $realtime * 1e-9, csa_out);
      #(T_PRINT * 1e9);
      if ($realtime * 1e-9 > T_STOP) begin
        $display("done");
        $finish(0);
      end
    end
  end

endmodule
