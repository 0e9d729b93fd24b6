module pt_seq (CLK,
    DONE);
 input CLK;
 output DONE;

 wire net1;

 sky130_fd_sc_hd__dfrtp_1 \DONE$_DFFE_PN0P_  (.CLK(clknet_1_1__leaf_CLK),
    .D(_01_),
    .RESET_B(net1),
    .Q(DONE));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__buf_2 \address_drivers[0].driver  (.A(\address[0] ),
    .X(ADDR[0]));
endmodule
