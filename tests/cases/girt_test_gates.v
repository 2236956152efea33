// girt_test as the flow writes it, cut down to a few cells for girt/gates.py
module girt_test (clk,
    dec,
    rst_n,
    test,
    tout,
    tvalid);
 input clk;
 input dec;
 input rst_n;
 input test;
 output tout;
 output tvalid;

 wire _001_;
 wire clknet;
 wire \count[0] ;

 sg13g2_buf_1 clkbuf (.A(clk),
    .X(clknet));
 sg13g2_dfrbpq_1 \count[0]$_DFF_NN0_  (.RESET_B(rst_n),
    .D(_001_),
    .Q(\count[0] ),
    .CLK(clknet));
 sg13g2_xor2_1 _002_ (.B(dec),
    .A(\count[0] ),
    .X(_001_));
 sg13g2_and2_1 _003_ (.X(tout),
    .B(test),
    .A(\count[0] ));
 sg13g2_dfrbp_1 _004_ (.CLK(clknet),
    .D(test),
    .RESET_B(rst_n),
    .Q(tvalid));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
