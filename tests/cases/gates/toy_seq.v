module toy_seq (clk,
    en,
    fc,
    hold);
 input clk;
 input en;
 output fc;
 input [1:0] hold;

 wire n1;
 wire n2;
 wire tie;
 wire \state[0] ;

 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.Q(\state[0] ),
    .RESET_B(en),
    .D(n1),
    .CLK(clk));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(hold[0]),
    .B(hold[1]),
    .Y(n1));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\state[0] ),
    .Y(n2));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clk));
 sky130_fd_sc_hd__conb_1 tie_cell (.LO(tie));
 sky130_fd_sc_hd__and2_1 _3_ (.A(n2),
    .B(tie),
    .X(fc));
endmodule
