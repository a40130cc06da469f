module fagus_seq (clk,
    rdy,
    a);
 input clk;
 output rdy;
 input [5:0] a;

 wire _000_;
 wire \open ;
 wire net1;

 sky130_fd_sc_hd__inv_1 _101_ (.A(a[2]),
    .Y(_000_));
 sky130_fd_sc_hd__dfrtp_1 \open$_DFF_PN0_  (.D(_000_),
    .Q(\open ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 _102_ (.HI(net1));
 assign rdy = \open ;
endmodule
