module gempix_seq (az,
    azi,
    bias_en,
    chk,
    clk,
    dchk,
    en,
    ready,
    rst,
    rst_n,
    thr);
 output az;
 output azi;
 output bias_en;
 output chk;
 input clk;
 input dchk;
 input en;
 output ready;
 output rst;
 input rst_n;
 output thr;

 wire net1;
 wire \state[1] ;

 sky130_fd_sc_hd__conb_1 \en_q1$_DFF_PN0__2  (.HI(net1));
 sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_  (.D(net1),
    .Q(\state[1] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _07_ (.A(\state[1] ),
    .Y(az));
 sky130_fd_sc_hd__inv_1 _08_ (.A(dchk),
    .Y(chk));
 assign azi = az;
endmodule
