module sar_seq (clk,
    done,
    b);
 input clk;
 output done;
 output [1:0] b;

 wire _000_;

 sg13g2_buf_1 output1 (.A(_000_),
    .X(done));
endmodule
