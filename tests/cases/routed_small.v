module letvo_cal (cal_busy,
    clk,
    dout,
    rst_n,
    trim_n,
    trim_p);
 output cal_busy;
 input clk;
 input dout;
 input rst_n;
 output [4:0] trim_n;
 output [4:0] trim_p;

 wire gated_clk;
 wire \ones[0] ;

 sg13g2_inv_1 _121_ (.A(clk),
    .Y(gated_clk));
 sg13g2_dfrbpq_1 \ones[0]$_DFF_NN0_  (.RESET_B(rst_n),
    .D(dout),
    .Q(\ones[0] ),
    .CLK(gated_clk));
 sg13g2_buf_1 output5 (.A(\ones[0] ),
    .X(trim_p[3]));
 sg13g2_tiehi \ones[0]$_DFF_NN0__1  (.L_HI());
endmodule
