// Reset test output without its unknown_outputs line
module gribuf_reset_tb;
    initial $finish;
endmodule
