module other (a);
 input a;
 cell_c big (.A(a));
endmodule
module reapia_seq (clk,
    gout);
 input clk;
 output [2:0] gout;

 wire _1_;

 cell_a \code[0]$_DFFE_PN0P_  (.CLK(clk),
    .Q(gout[0]));
 cell_a hold1 (.A(clk),
    .X(_1_));
 cell_b _2_ (.A(_1_),
    .X(gout[1]));
 assign gout[2] = gout[1];
endmodule
