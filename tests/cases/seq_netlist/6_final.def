VERSION 5.8 ;
DESIGN gempix_seq ;
COMPONENTS 7 ;
    - \en_q1$_DFF_PN0__2 sky130_fd_sc_hd__conb_1 + PLACED ( 1000 1000 ) N ;
    - state\[1\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 2000 1000 ) N ;
    - _07_ sky130_fd_sc_hd__inv_1 + PLACED ( 3000 1000 ) N ;
    - _08_ sky130_fd_sc_hd__inv_1 + PLACED ( 4000 1000 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 5000 1000 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + PLACED ( 6000 1000 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 7000 1000 ) N ;
END COMPONENTS
END DESIGN
